* Input 1 dB compression, four words

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 bit45=0 bit90=0
.param f_rf=2.44e9 p_start=0 p_step=2 t_first=10n t_step=130n t_ramp=1n

* available power of the 100 ohm differential source, as the EMF of each side
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))/2}

* supply and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50

* tone stepped from 0 to 22 dBm, 50 ohm each side
* Above 24 dBm the p-wells forward-bias and the step control fails, far past compression.
bsp sp 0 v = pwl(time, 0, 0, {t_first}, {emf(p_start)},
+ {t_first+1*t_step}, {emf(p_start+0*p_step)}, {t_first+1*t_step+t_ramp}, {emf(p_start+1*p_step)},
+ {t_first+2*t_step}, {emf(p_start+1*p_step)}, {t_first+2*t_step+t_ramp}, {emf(p_start+2*p_step)},
+ {t_first+3*t_step}, {emf(p_start+2*p_step)}, {t_first+3*t_step+t_ramp}, {emf(p_start+3*p_step)},
+ {t_first+4*t_step}, {emf(p_start+3*p_step)}, {t_first+4*t_step+t_ramp}, {emf(p_start+4*p_step)},
+ {t_first+5*t_step}, {emf(p_start+4*p_step)}, {t_first+5*t_step+t_ramp}, {emf(p_start+5*p_step)},
+ {t_first+6*t_step}, {emf(p_start+5*p_step)}, {t_first+6*t_step+t_ramp}, {emf(p_start+6*p_step)},
+ {t_first+7*t_step}, {emf(p_start+6*p_step)}, {t_first+7*t_step+t_ramp}, {emf(p_start+7*p_step)},
+ {t_first+8*t_step}, {emf(p_start+7*p_step)}, {t_first+8*t_step+t_ramp}, {emf(p_start+8*p_step)},
+ {t_first+9*t_step}, {emf(p_start+8*p_step)}, {t_first+9*t_step+t_ramp}, {emf(p_start+9*p_step)},
+ {t_first+10*t_step}, {emf(p_start+9*p_step)}, {t_first+10*t_step+t_ramp}, {emf(p_start+10*p_step)},
+ {t_first+11*t_step}, {emf(p_start+10*p_step)}, {t_first+11*t_step+t_ramp}, {emf(p_start+11*p_step)},
+ {t_first+12*t_step}, {emf(p_start+11*p_step)}) * sin({6.283185307*f_rf}*time)
bsn sn 0 v = -v(sp)
rsp sp rf_in_p 50
rsn sn rf_in_n 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd 0 clasp_rf
rlp rf_out_p 0 50
rln rf_out_n 0 50

* Gear rides through the fast edges where trapezoidal integration stalled.
.option method=gear klu bypass=1

.save v(rf_out_p) v(rf_out_n)

.control
set wr_singlescale
set wr_vecnames

* run one transient per word
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance stalled Newton and upset the operating point, so rs is set
* to zero before every analysis.
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
tran 20p 1.57u 0 20p
let vout = v(rf_out_p) - v(rf_out_n)
wrdata compression_00.dat vout
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
tran 20p 1.57u 0 20p
let vout = v(rf_out_p) - v(rf_out_n)
wrdata compression_01.dat vout
alterparam bit45=0
alterparam bit90=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
tran 20p 1.57u 0 20p
let vout = v(rf_out_p) - v(rf_out_n)
wrdata compression_10.dat vout
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
tran 20p 1.57u 0 20p
let vout = v(rf_out_p) - v(rf_out_n)
wrdata compression_11.dat vout

* hand the step plan to the post script
let f_rf = 2.44e9
let r_load = 100
let p_start_dbm = 0
let p_step_db = 2
let n_steps = 12
let t_step = 130e-9
let t_skip = 110e-9
let t_first = 10e-9
print f_rf r_load p_start_dbm p_step_db n_steps t_step t_skip t_first

* record the analysis time in the log
rusage time
.endc
.end
