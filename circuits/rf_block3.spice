* RF block of the 3-bit macro

* Both cores, the swap between them and the three drivers, as drawn. The well junctions are ports and
* carry no diode here, because the layout has no device for them. The swap sits between the two halves
* of Lmid, which are coils outside the block, so c1 and c2 are coil pins like the x and y nodes.
.subckt rf_block3 x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
+ b45 b90 b180 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n
+ pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180

* cores
xu45 x1_p x1_n x2_p x2_n y45_p y45_n g45_hp g45_lp body45 vdd vss
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n hplp45
xu90 x3_p x3_n x4_p x4_n y90_p y90_n g90_hp g90_lp body90 vdd vss
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n hplp90

* swap
xs180 c1_p c1_n c2_p c2_n g180_hp g180_lp body180 vdd vss
+ pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180 cross180

* drivers
xd45 b45 g45_hp g45_lp body45 vdd vss bias_driver
xd180 b180 g180_hp g180_lp body180 vdd vss bias_driver
xd90 b90 g90_hp g90_lp body90 vdd vss bias_driver
.ends rf_block3
