* RF path between 100 ohm ports, every word
*
* Included by a deck that sets word_bits and places the RF path as xdut between rf_in and rf_out,
* with its controls on b45, b90 and, for three bits, b180.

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

* swap states of the word width
set swap_states = ( 0 )
if word_bits = 3
  set swap_states = ( 0 1 )
end

* run every word, 00 to 11 or 000 to 111
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach swap $swap_states
  set tag = ""
  if word_bits = 3
    set tag = "$swap"
  end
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
      sp lin $&n_points $&f_start $&f_stop

      * write the word for sparam_post.tcl
      let s21_re = real(S_2_1)
      let s21_im = imag(S_2_1)
      let s11_re = real(S_1_1)
      let s11_im = imag(S_1_1)
      let s22_re = real(S_2_2)
      let s22_im = imag(S_2_2)
      wrdata sparam_{$tag}{$msb}{$lsb}.dat s21_re s21_im s11_re s11_im s22_re s22_im
    end
  end
end
print n_points f_start f_stop word_bits
.endc
