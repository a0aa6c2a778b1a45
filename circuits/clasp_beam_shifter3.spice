* clasp-beam-shifter 3-bit top level

.include clasp_beam_shifter.spice

* coil values from make sizing
* The cores keep the 2-bit values of their capacitors, so only the coils are solved again. Lmid is split
* around the swap, and each half absorbs the swap's node capacitance.
.param l3_s45=0.661n l3_mid45=2.016n l3_mid90=2.907n l3_s90=1.652n l3_p45=7.146n l3_p90=4.599n

* well junctions of the swap
* The layout has no device for these, so they sit here for schematic and extracted runs alike. Areas
* and perimeters are the drawn wells.
.subckt swap_wells pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw vss
xja1_p pwa1_p dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xja2_p pwa2_p dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xja1_n pwa1_n dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xja2_n pwa2_n dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xjb1_p pwb1_p dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xjb2_p pwb2_p dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xjb1_n pwb1_n dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xjb2_n pwb2_n dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06

* deep n-well to substrate
xjd vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=3187.98 perim=232.28
.ends swap_wells

* coils of the 3-bit RF path, Lmid split around the swap
.subckt rf_coils3 rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n c1_p c1_n c2_p c2_n
+ x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n vss

* series coils
xls45_p rf_in_p x1_p coil l={l3_s45}
xls45_n rf_in_n x1_n coil l={l3_s45}
xlmid45_p x2_p c1_p coil l={l3_mid45}
xlmid45_n x2_n c1_n coil l={l3_mid45}
xlmid90_p c2_p x3_p coil l={l3_mid90}
xlmid90_n c2_n x3_n coil l={l3_mid90}
xls90_p x4_p rf_out_p coil l={l3_s90}
xls90_n x4_n rf_out_n coil l={l3_s90}

* shunt coils, centre tap on vss
xlp45 y45_p vss y45_n coil_ct l={l3_p45}
xlp90 y90_p vss y90_n coil_ct l={l3_p90}
.ends rf_coils3

* swap with its driver
.subckt swap_unit c1_p c1_n c2_p c2_n b180 vdd vss
+ pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw
xswap c1_p c1_n c2_p c2_n g180_hp g180_lp body180 vdd vss
+ pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw cross180
xd180 b180 g180_hp g180_lp body180 vdd vss bias_driver
.ends swap_unit

* 3-bit RF path: the drawn 2-bit block, the swap and its driver, the coils and the well junctions
.subckt clasp_rf3 rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 b180 vdd vss
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n c1_p c1_n c2_p c2_n
+ x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n vss rf_coils3
xblock x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n b45 b90 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n rf_block
xs180 c1_p c1_n c2_p c2_n b180 vdd vss
+ pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180 swap_unit

* well junctions
xw45 pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n vss core_wells
xw90 pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n vss core_wells
xw180 pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180 vss swap_wells
.ends clasp_rf3

* whole 3-bit macro
.subckt clasp_beam_shifter3 rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 word_2 ready vdd vss
xrf rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 b180 vdd vss clasp_rf3
xseq clk en word_0 word_1 word_2 b45 b90 b180 ready vdd vss sequencer3
.ends clasp_beam_shifter3
