* Output edges of the bias driver into the hplp45 core

.include ../circuits/clasp_beam_shifter.spice
.include ../circuits/hplp45.spice

.param vdd=1.8 t_rise=20n t_fall=520n
.csparam rail_level={vdd}

* step ceiling
* 0.1 ns puts ten points on each 1 ns bit edge. make convergence checks it at a quarter.
.param tran_step=0.1n
.csparam tran_step={tran_step}

* supply, and bit through 50 ohm with 1 ns edges
* Each level is held 500 ns, over ten gate time constants, so the gates settle between the edges.
vdd vdd 0 {vdd}
vbit bits 0 pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
rbit bits bit 50
xdut bit g_hp g_lp body vdd 0 bias_driver

* load: the hplp45 core with its well junctions
* The core's own schematic is the load, because it holds the gate feeds, gates, bodies and junction
* areas of the drawn core. hplp90 has the same switches and feeds, and its extracted gate nets are
* within 0.01 fF of these, so hplp45 stands for both.
xcore xin_p xin_n xout_p xout_n y_p y_n g_hp g_lp body vdd 0
+ pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n hplp45
xw pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n 0 core_wells

* its coils and 50 ohm ports, as in the RF path
xls_in_p in_p xin_p coil l={ls45}
xls_in_n in_n xin_n coil l={ls45}
xls_out_p xout_p out_p coil l={lmid*ls45/(ls45+ls90)}
xls_out_n xout_n out_n coil l={lmid*ls45/(ls45+ls90)}
xlp y_p 0 y_n coil_ct l={lp45}
rin_p in_p 0 50
rin_n in_n 0 50
rout_p out_p 0 50
rout_n out_n 0 50

.save v(bit) v(g_hp) v(g_lp)

.control
set wr_singlescale
set wr_vecnames

* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before the run.
foreach junction xw.xj1_p xw.xj2_p xw.xj3_p xw.xj4_p xw.xj1_n xw.xj2_n xw.xj3_n xw.xj4_n
  altermod $junction:diodeint rs=0
end
print tran_step
tran 20p 1.02u 0 $&tran_step

* hand the waveforms to driver_edge_post.tcl
let bit = v(bit)
let g_hp = v(g_hp)
let g_lp = v(g_lp)
wrdata driver_edge.dat bit g_hp g_lp
let rail = rail_level
print rail

* record the analysis time in the log
rusage time
.endc
.end
