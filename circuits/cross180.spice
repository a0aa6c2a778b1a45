* cross180 polarity swap

.subckt cross180 c1_p c1_n c2_p c2_n g_hp g_lp body vdd vss
+ pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw

* straight paths, on in the straight state (bit 0): c1_p to c2_p, c1_n to c2_n
* An off path sees the whole differential voltage, 2.5 V peak at +15 dBm, so each path is a stack of
* two with floating gate and body, which splits it to about 1.25 V a device.
* 480 um keeps Ron near 1.6 ohm at tt, so the two in series cost about 0.27 dB in the on paths. A wider
* device adds off-path capacitance on every RF node and fingers to the long transients.
* 40 um fingers, as the cores' series switches
xsa1_p c1_p ga1_p ma_p pwa1_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsa2_p ma_p ga2_p c2_p pwa2_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsa1_n c1_n ga1_n ma_n pwa1_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsa2_n ma_n ga2_n c2_n pwa2_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54

* cross paths, on in the cross state (bit 1): c1_p to c2_n, c1_n to c2_p
* sized as the straight paths, so both states see the same on and off networks
xsb1_p c1_p gb1_p mb_p pwb1_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsb2_p mb_p gb2_p c2_n pwb2_p sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsb1_n c1_n gb1_n mb_n pwb1_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54
xsb2_n mb_n gb2_n c2_p pwb2_n sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=12 ad=79.2 as=90.8 pd=483.96 ps=564.54

* gate feeds
* 40 kohm is over 250 times the reactance of a gate (0.42 pF off, 0.73 pF on) at 2.44 GHz, and
* Rg Cg stays under 30 ns, as in the cores
xrga1_p g_lp ga1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrga2_p g_lp ga2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrga1_n g_lp ga1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrga2_n g_lp ga2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgb1_p g_hp gb1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgb2_p g_hp gb2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgb1_n g_hp gb1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrgb2_n g_hp gb2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1

* body feeds
* 40 kohm lets each p-well follow its channel at RF
xrba1_p body pwa1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrba2_p body pwa2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrba1_n body pwa1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrba2_n body pwa2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrbb1_p body pwb1_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrbb2_p body pwb2_p vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrbb1_n body pwb1_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1
xrbb2_n body pwb2_n vss sky130_fd_pr__res_high_po w=0.35 l=42.1

* mid-node bleeds
* The node between the two devices of a path has no other DC path, and in the off state RF pumps it
* negative until its p-well junctions conduct. 20 kohm, as on the cores' RF nodes.
xrbma_p ma_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbma_n ma_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbmb_p mb_p vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
xrbmb_n mb_n vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6

* deep n-well feed
* 100 kohm keeps the deep n-well floating at RF, so the well diodes stay in series
xrdnw vdd dnw vss sky130_fd_pr__res_high_po w=0.35 l=107.3

.ends cross180
