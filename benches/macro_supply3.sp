* Supply current of the drawn 3-bit macro, clocked with the word held

.include ../circuits/clasp_beam_shifter3.spice

* macro with its coils, word 111
* The macro's extraction holds each well junction once, as a linear capacitor, so no kit diode is placed.
.param word_bits=3 kit_wells=0
vw0 w0s 0 {vdd}
rw0 w0s word_0 50
vw1 w1s 0 {vdd}
rw1 w1s word_1 50
vw2 w2s 0 {vdd}
rw2 w2s word_2 50
xdut x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
+ en clk word_0 word_1 word_2 ready vdd 0 clasp_macro3
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n c1_p c1_n c2_p c2_n
+ x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n 0 rf_coils3

.save v(xdut.b45) v(xdut.b90) v(xdut.b180) i(vdd)

.include supply.inc
.end
