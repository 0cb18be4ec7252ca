* Sequencer in the loop

* The RTL runs in Icarus through d_cosim, whose model seq_rtl each deck gives with the path of the
* compiled wrapper and 150 ps of output delay, about a standard-cell flip-flop's. Its outputs reach the
* drivers through 1 kohm with 50 ps edges, as a standard cell drives them.
.subckt seq test_en tck trst_n tm tsel0 tsel1 tsel2 tsel3 dvdd vss
aread [test_en tck trst_n] [test_en_d tck_d trst_n_d] seq_read
.model seq_read adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=10p fall_delay=10p)
alogic [test_en_d tck_d trst_n_d] [tm_d tsel0_d tsel1_d tsel2_d tsel3_d] seq_rtl
adrive [tm_d tsel0_d tsel1_d tsel2_d tsel3_d] [tm_cell tsel0_cell tsel1_cell tsel2_cell tsel3_cell] seq_drive
.model seq_drive dac_bridge(out_low=0 out_high={dvdd} t_rise=50p t_fall=50p)
rtm tm_cell tm 1k
rtsel0 tsel0_cell tsel0 1k
rtsel1 tsel1_cell tsel1 1k
rtsel2 tsel2_cell tsel2 1k
rtsel3 tsel3_cell tsel3 1k
.ends seq
