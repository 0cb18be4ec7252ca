* Privane output noise at a native code's crossing for the model

.include benches/sampler_load.inc
.include benches/model_blocks.inc

* phases held at the instant the output crosses, both tails on branch 0
.include drive.inc

vtbus tbus 0 dc 0.6 ac 1

.control
op
let out_mv = (v(out_p) - v(out_n)) * 1e3
let pi_mv = (v(pi_p) - v(pi_n)) * 1e3
echo "out_mv $&out_mv pi_mv $&pi_mv" > operating.txt
noise v(out_p, out_n) vtbus dec 10 1meg 100meg 1
setplot noise1
set filetype=ascii
write load_noise.raw
.endc

.end
