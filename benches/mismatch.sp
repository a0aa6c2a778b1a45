* Imbalance between the differential halves, 2.44 GHz

.include ../circuits/clasp_beam_shifter.spice

.param mc_mm_switch=1
.param vdd=1.8 bit45=0 bit90=0

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50

* balanced source and loads, 50 ohm each side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp rf_in_p 50
rsn sn rf_in_n 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd 0 clasp_rf
rlp rf_out_p 0 50
rln rf_out_n 0 50

.control
set wr_singlescale
set wr_vecnames

* Write 12 digits, because the imbalance is a small difference between two near-equal outputs.
set numdgt=12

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
    ac lin 1 2.44g 2.44g

    * add the word's row for mismatch_post.tcl
    * The first word writes the file with its header, and each later word appends one row.
    let word = 2 * $msb + $lsb
    let out_p_re = real(v(rf_out_p))
    let out_p_im = imag(v(rf_out_p))
    let out_n_re = real(v(rf_out_n))
    let out_n_im = imag(v(rf_out_n))
    wrdata mismatch.dat word out_p_re out_p_im out_n_re out_n_im
    set appendwrite
    unset wr_vecnames
  end
end
.endc
.end
