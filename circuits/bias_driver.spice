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
* The input is tied high, so the body line sits on an on nfet in every state, powered down too.
xn3 body vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 body vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_driver
