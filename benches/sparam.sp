* S-parameters of the RF path, four words

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 bit45=0 bit90=0

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50

xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd 0 clasp_rf

* differential ports, 100 ohm
v1 rf_in_p rf_in_n dc 0 ac 1 portnum 1 z0 100
v2 rf_out_p rf_out_n dc 0 ac 1 portnum 2 z0 100

.control
set units=degrees
set wr_singlescale
set wr_vecnames
set numdgt=12

* band
let n_points = 9
let f_start = 2.40e9
let f_stop = 2.48e9

* run the four words, 00 to 11
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach msb 0 1
  foreach lsb 0 1
    alterparam bit45=$lsb
    alterparam bit90=$msb
    reset
    foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
      altermod xdut.$junction:diodeint rs=0
    end
    sp lin $&n_points $&f_start $&f_stop

    * write the word for sparam_post.tcl
    let s21_re = real(S_2_1)
    let s21_im = imag(S_2_1)
    let s11_re = real(S_1_1)
    let s11_im = imag(S_1_1)
    let s22_re = real(S_2_2)
    let s22_im = imag(S_2_2)
    wrdata sparam_{$msb}{$lsb}.dat s21_re s21_im s11_re s11_im s22_re s22_im
  end
end
print n_points f_start f_stop

* write the curves for the datasheet plots
setplot sp4
let rel_01 = ph(sp2.S_2_1 / sp1.S_2_1)
let rel_10 = ph(sp3.S_2_1 / sp1.S_2_1)
let rel_11 = ph(sp4.S_2_1 / sp1.S_2_1)
let loss_00 = -db(sp1.S_2_1)
let loss_01 = -db(sp2.S_2_1)
let loss_10 = -db(sp3.S_2_1)
let loss_11 = -db(sp4.S_2_1)
wrdata sparam.dat rel_01 rel_10 rel_11 loss_00 loss_01 loss_10 loss_11
.endc
.end
