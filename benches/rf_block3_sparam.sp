* S-parameters of the drawn 3-bit RF block, eight words

* Magic's extraction of the block holds each well junction once, as a linear capacitor, so no diode
* is placed on the well pins. The ten coils and their values are those of the 3-bit top level.
.include ../circuits/clasp_beam_shifter3.spice

.param vdd=1.8 bit45=0 bit90=0 bit180=0

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50
vb180 b180s 0 {bit180*vdd}
rb180 b180s b180 50

* block and its coils
xdut x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
+ b45 b90 b180 vdd 0
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n
+ pw180_a1p pw180_a2p pw180_a1n pw180_a2n pw180_b1p pw180_b2p pw180_b1n pw180_b2n dnw180 rf_block3
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n c1_p c1_n c2_p c2_n
+ x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n 0 rf_coils3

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
let word_bits = 3

* run the eight words, 000 to 111
foreach swap 0 1
  foreach msb 0 1
    foreach lsb 0 1
      alterparam bit45=$lsb
      alterparam bit90=$msb
      alterparam bit180=$swap
      reset
      sp lin $&n_points $&f_start $&f_stop

      * write the word for sparam_post.tcl
      let s21_re = real(S_2_1)
      let s21_im = imag(S_2_1)
      let s11_re = real(S_1_1)
      let s11_im = imag(S_1_1)
      let s22_re = real(S_2_2)
      let s22_im = imag(S_2_2)
      wrdata sparam_{$swap}{$msb}{$lsb}.dat s21_re s21_im s11_re s11_im s22_re s22_im
    end
  end
end
print n_points f_start f_stop word_bits
.endc
.end
