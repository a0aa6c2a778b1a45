* Drawn 3-bit hard macro

* The 3-bit RF block and the routed 3-bit sequencer. The wells are inner nets here and carry no diode,
* because the layout has no device for them and the macro has no pin to hang one on.
.subckt clasp_macro3 x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
+ en clk word_0 word_1 word_2 ready vdd vss

* RF block
xrf x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
+ b45 b90 b180 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n
+ pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180 rf_block3

* sequencer
xseq clk en word_0 word_1 word_2 b45 b90 b180 ready vdd vss sequencer3
.ends clasp_macro3
