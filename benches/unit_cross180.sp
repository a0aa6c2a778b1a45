* Phase step of the cross180 swap

.include ../circuits/clasp_beam_shifter3.spice
.include ../circuits/bias_driver.spice

.param vdd=1.8 bit=0

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb bs 0 {bit*vdd}
rb bs b 50
xdrv b g_hp g_lp body vdd 0 bias_driver

* swap and its well junctions
xdut c1_p c1_n c2_p c2_n g_hp g_lp body vdd 0
+ pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw cross180
xw pwa1_p pwa2_p pwa1_n pwa2_n pwb1_p pwb2_p pwb1_n pwb2_n dnw 0 swap_wells

* Lmid halves on either side, which absorb the swap's node capacitance
xl_in_p in_p c1_p coil l={l3_mid45}
xl_in_n in_n c1_n coil l={l3_mid45}
xl_out_p c2_p out_p coil l={l3_mid90}
xl_out_n c2_n out_n coil l={l3_mid90}

* bleeds of the cores' x nodes, which hold the swap at vss through the coils
xrb_in_p in_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6
xrb_in_n in_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6
xrb_out_p out_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6
xrb_out_n out_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.6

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
let step_deg = 180

* run straight (bit 0) and cross (bit 1)
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach state 0 1
  alterparam bit=$state
  reset
  foreach junction xw.xja1_p xw.xja2_p xw.xja1_n xw.xja2_n xw.xjb1_p xw.xjb2_p xw.xjb1_n xw.xjb2_n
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
