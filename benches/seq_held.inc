* Sequencer outputs held in one state

* For analyses with no clock (an operating point, .noise) and for benches with test_en held low. The
* registered outputs sit in the state that the deck's parameter seq_state names (0 with test_en low,
* then idle, ref, tail_a, tail_b and buf as 1 to 5), through 1 kohm as a standard cell drives them.
.subckt seq test_en tck trst_n tm tsel0 tsel1 tsel2 tsel3 dvdd vss
vtm tm_cell vss {seq_state > 0 ? dvdd : 0}
vtsel0 tsel0_cell vss {seq_state == 2 ? dvdd : 0}
vtsel1 tsel1_cell vss {seq_state == 3 ? dvdd : 0}
vtsel2 tsel2_cell vss {seq_state == 4 ? dvdd : 0}
vtsel3 tsel3_cell vss {seq_state == 5 ? dvdd : 0}
rtm tm_cell tm 1k
rtsel0 tsel0_cell tsel0 1k
rtsel1 tsel1_cell tsel1 1k
rtsel2 tsel2_cell tsel2 1k
rtsel3 tsel3_cell tsel3 1k
.ends seq
