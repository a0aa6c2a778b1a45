* Phase step of the hplp45 core

.include ../circuits/clasp_beam_shifter.spice
.include ../circuits/bias_driver.spice

.param vdd=1.8 bit=0

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb bs 0 {bit*vdd}
rb bs b 50
xdrv b g_hp g_lp body vdd 0 bias_driver

* core and its well junctions
xdut xin_p xin_n xout_p xout_n y_p y_n g_hp g_lp body vdd 0
+ pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n hplp45
xw pw1_p pw2_p pw3_p pw4_p pw1_n pw2_n pw3_n pw4_n dnw_p dnw_n 0 core_wells

* series coils
* The merged inner coil lmid is split between the units in proportion to their own series coils.
xls_in_p in_p xin_p coil l={ls45}
xls_in_n in_n xin_n coil l={ls45}
xls_out_p xout_p out_p coil l={lmid*ls45/(ls45+ls90)}
xls_out_n xout_n out_n coil l={lmid*ls45/(ls45+ls90)}

* shunt coil, centre tap on ground
xlp y_p 0 y_n coil_ct l={lp45}

* differential ports, 100 ohm
v1 in_p in_n dc 0 ac 1 portnum 1 z0 100
v2 out_p out_n dc 0 ac 1 portnum 2 z0 100

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* band and nominal step
let n_points = 9
let f_start = 2.40e9
let f_stop = 2.48e9
let step_deg = 45

* run LP (bit 0) and HP (bit 1)
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach state 0 1
  alterparam bit=$state
  reset
  foreach junction xw.xj1_p xw.xj2_p xw.xj3_p xw.xj4_p xw.xj1_n xw.xj2_n xw.xj3_n xw.xj4_n
    altermod $junction:diodeint rs=0
  end
  sp lin $&n_points $&f_start $&f_stop

  * write the state for unit_post.tcl
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  let s22_re = real(S_2_2)
  let s22_im = imag(S_2_2)
  wrdata unit_{$state}.dat s21_re s21_im s11_re s11_im s22_re s22_im
end
print n_points f_start f_stop step_deg
.endc
.end
