* clasp-beam-shifter top level

.include coils.spice

* RF path: cores, coils, drivers and well junctions
.subckt clasp_rf rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd vss

* series coils, values from make sizing
xls45_p rf_in_p x1_p coil l=0.694n
xls45_n rf_in_n x1_n coil l=0.694n
xlmid_p x2_p x3_p coil l=2.435n
xlmid_n x2_n x3_n coil l=2.435n
xls90_p x4_p rf_out_p coil l=1.414n
xls90_n x4_n rf_out_n coil l=1.414n

* shunt coils, centre tap on vss
xlp45 y45_p vss y45_n coil_ct l=8.265n
xlp90 y90_p vss y90_n coil_ct l=4.486n

* cores
xu45 x1_p x1_n x2_p x2_n y45_p y45_n g45_hp g45_lp body45 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n hplp45
xu90 x3_p x3_n x4_p x4_n y90_p y90_n g90_hp g90_lp body90 vdd vss
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n hplp90

* drivers
xd45 b45 g45_hp g45_lp body45 vdd vss bias_driver
xd90 b90 g90_hp g90_lp body90 vdd vss bias_driver

* p-well to deep n-well junctions
* Magic extracts no device for these, so they stay here for schematic and extracted runs alike.
* Areas are estimates until the cores are drawn: 420 um2 for a series switch, 230 um2 for a stack device.
xj45_1p pw45_1p dnw45_p sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj45_2p pw45_2p dnw45_p sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj45_3p pw45_3p dnw45_p sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj45_4p pw45_4p dnw45_p sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj45_1n pw45_1n dnw45_n sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj45_2n pw45_2n dnw45_n sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj45_3n pw45_3n dnw45_n sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj45_4n pw45_4n dnw45_n sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj90_1p pw90_1p dnw90_p sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj90_2p pw90_2p dnw90_p sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj90_3p pw90_3p dnw90_p sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj90_4p pw90_4p dnw90_p sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj90_1n pw90_1n dnw90_n sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj90_2n pw90_2n dnw90_n sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=91
xj90_3n pw90_3n dnw90_n sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61
xj90_4n pw90_4n dnw90_n sky130_fd_pr__model__parasitic__diode_pw2dn area=230 perim=61

* deep n-well to substrate junctions
* One deep n-well holds the four switches of a line, about 1800 um2.
xjd45_p vss dnw45_p sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=175
xjd45_n vss dnw45_n sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=175
xjd90_p vss dnw90_p sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=175
xjd90_n vss dnw90_n sky130_fd_pr__model__parasitic__diode_ps2dn area=1800 perim=175
.ends clasp_rf

* whole macro
.subckt clasp_beam_shifter rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 ready vdd vss
xrf rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd vss clasp_rf
xseq clk en word_0 word_1 b45 b90 ready vdd vss sequencer
.ends clasp_beam_shifter
