* Supply current of the drawn macro, clocked with the word held

.include ../circuits/clasp_beam_shifter.spice

* macro with its coils, word 11
.param word_bits=2 kit_wells=0
vw0 w0s 0 {vdd}
rw0 w0s word_0 50
vw1 w1s 0 {vdd}
rw1 w1s word_1 50
xdut x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n en clk word_0 word_1 ready vdd 0
+ clasp_macro
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n
+ y45_p y45_n y90_p y90_n 0 rf_coils

.save v(xdut.b45) v(xdut.b90) i(vdd)

.include supply.inc
.end
