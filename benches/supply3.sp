* Supply current of the 3-bit macro, clocked with the word held

.include ../circuits/clasp_beam_shifter3.spice

* macro with its coils, word 111
.param word_bits=3 kit_wells=1
vw0 w0s 0 {vdd}
rw0 w0s word_0 50
vw1 w1s 0 {vdd}
rw1 w1s word_1 50
vw2 w2s 0 {vdd}
rw2 w2s word_2 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 word_2 ready vdd 0 clasp_beam_shifter3
.save v(xdut.b45) v(xdut.b90) v(xdut.b180) i(vdd)

.include supply.inc
.end
