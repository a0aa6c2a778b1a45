* Gate and body driver

.subckt bias_driver bit g_hp g_lp body vdd vss

* Each gate output feeds four gates through 40 kohm each, 10 kohm in all. Both outputs are drawn
* alike, and every junction area and perimeter is the drawn one.

* g_lp, the series-switch gates
* 1 um gives about 1 kohm on at ss_cold, a tenth of the load, so the output steps to 90 % at once
xn1 g_lp bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um matches the nfet's 1 kohm at ss_cold; at 2 um the rising edge took 15 ns to reach 90 %
xp1 g_lp bit vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* g_hp, the shunt-switch gates, sized as g_lp
xn2 g_hp g_lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 g_hp g_lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* body, held at vss
* The input is tied to vdd, so the nfet holds the body line at vss whenever vdd is up. With vdd at
* 0 V both devices are off and the line rests near vss on junction leakage.
* 1 um holds eight body feeds, which carry no current but leakage
xn3 body vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* never on, 1 um to match the column's nfet
xp3 body vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_driver
