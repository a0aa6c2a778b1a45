* Gate and body driver

.subckt bias_driver bit g_hp g_lp body vdd vss

* g_lp, the series-switch gates
* Each gate net is 4 gates behind 40 kohm, so a small inverter settles it in a few ns.
xn1 g_lp bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 g_lp bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* g_hp, the shunt-switch gates
xn2 g_hp g_lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 g_hp g_lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* body, held at vss
* The input is tied to vdd, so the nfet holds the body line at vss whenever vdd is up. With vdd at
* 0 V both devices are off and the line rests near vss on junction leakage.
xn3 body vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 body vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_driver
