* Imbalance between the differential halves at 2.44 GHz, every word
*
* Included by a deck that sets word_bits and places the RF path as xdut between rf_in and rf_out,
* with its controls on b45, b90 and, for three bits, b180.

.param mc_mm_switch=1
.param vdd=1.8 bit45=0 bit90=0 bit180=0
.csparam word_bits={word_bits}

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50
vb180 b180s 0 {bit180*vdd}
rb180 b180s b180 50

* balanced source and loads, 50 ohm each side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp rf_in_p 50
rsn sn rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

.control
set wr_singlescale
set wr_vecnames

* Write 12 digits, because the imbalance is a small difference between two near-equal outputs.
set numdgt=12
print word_bits

* swap states of the word width
set swap_states = ( 0 )
if word_bits = 3
  set swap_states = ( 0 1 )
end

* run every word, 00 to 11 or 000 to 111
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach swap $swap_states
  foreach msb 0 1
    foreach lsb 0 1
      alterparam bit45=$lsb
      alterparam bit90=$msb
      alterparam bit180=$swap
      reset
      foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
        altermod xdut.$junction:diodeint rs=0
      end
      if word_bits = 3
        foreach junction xja1_p xja2_p xja1_n xja2_n xjb1_p xjb2_p xjb1_n xjb2_n
          altermod xdut.xw180.$junction:diodeint rs=0
        end
      end
      ac lin 1 2.44g 2.44g

      * add the word's row for mismatch_post.tcl
      * The first word writes the file with its header, and each later word appends one row.
      let word = 4 * $swap + 2 * $msb + $lsb
      let out_p_re = real(v(rf_out_p))
      let out_p_im = imag(v(rf_out_p))
      let out_n_re = real(v(rf_out_n))
      let out_n_im = imag(v(rf_out_n))
      wrdata mismatch.dat word out_p_re out_p_im out_n_re out_n_im
      set appendwrite
      unset wr_vecnames
    end
  end
end
.endc
