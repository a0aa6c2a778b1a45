* clasp-beam-shifter top level

.include coils.spice
.include rf_block.spice

* coil values from make sizing
.param ls45=0.581n lmid=2.706n ls90=1.385n lp45=7.673n lp90=4.521n

* well junctions of one core, both lines
* The layout has no device for these, so they sit here for schematic and extracted runs alike, and
* the extracted cores have Magic's linear copies taken out. Areas and perimeters are the drawn wells.
.subckt core_wells pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n vss
xj1_p pw1_p dnw_p sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xj2_p pw2_p dnw_p sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xj3_p pw3_p dnw_p sky130_fd_pr__model__parasitic__diode_pw2dn area=191.55 perim=93.3
xj4_p pw4_p dnw_p sky130_fd_pr__model__parasitic__diode_pw2dn area=191.55 perim=93.3
xj1_n pw1_n dnw_n sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xj2_n pw2_n dnw_n sky130_fd_pr__model__parasitic__diode_pw2dn area=312.8 perim=99.06
xj3_n pw3_n dnw_n sky130_fd_pr__model__parasitic__diode_pw2dn area=191.55 perim=93.3
xj4_n pw4_n dnw_n sky130_fd_pr__model__parasitic__diode_pw2dn area=191.55 perim=93.3

* deep n-well to substrate, one deep n-well a line
xjd_p vss dnw_p sky130_fd_pr__model__parasitic__diode_ps2dn area=1359.92 perim=150.12
xjd_n vss dnw_n sky130_fd_pr__model__parasitic__diode_ps2dn area=1359.92 perim=150.12
.ends core_wells

* coils of the RF path, between the ports and the pins of rf_block
.subckt rf_coils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n
+ y45_p y45_n y90_p y90_n vss

* series coils
xls45_p rf_in_p x1_p coil l={ls45}
xls45_n rf_in_n x1_n coil l={ls45}
xlmid_p x2_p x3_p coil l={lmid}
xlmid_n x2_n x3_n coil l={lmid}
xls90_p x4_p rf_out_p coil l={ls90}
xls90_n x4_n rf_out_n coil l={ls90}

* shunt coils, centre tap on vss
xlp45 y45_p vss y45_n coil_ct l={lp45}
xlp90 y90_p vss y90_n coil_ct l={lp90}
.ends rf_coils

* RF path: the drawn block, its coils and well junctions
.subckt clasp_rf rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd vss
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n
+ y45_p y45_n y90_p y90_n vss rf_coils
xblock x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n b45 b90 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n rf_block

* well junctions of each core
xw45 pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n vss core_wells
xw90 pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n vss core_wells
.ends clasp_rf

* whole macro
.subckt clasp_beam_shifter rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 ready vdd vss
xrf rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd vss clasp_rf
xseq clk en word_0 word_1 b45 b90 ready vdd vss sequencer
.ends clasp_beam_shifter
