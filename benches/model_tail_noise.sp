* Privane unit-tail noise against frequency for the model

.include benches/sampler_load.inc
.include benches/model_blocks.inc

* held phases and gates: tail A on the test bus, tail B on branch 0
.include drive.inc

* tester on the bus, and its current as a voltage for .noise
vtbus tbus 0 dc 0.6 ac 1
hsense sense 0 vtbus 1

.control
op
let tail_ua = -i(vtbus) * 1e6
echo "tail_ua $&tail_ua" > operating.txt
noise v(sense) vtbus dec 10 1meg 100meg 1
setplot noise1
set filetype=ascii
write tail_noise.raw
.endc

.end
