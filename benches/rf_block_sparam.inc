* RF block between 100 ohm ports, four words
*
* Included by a deck that sets kit_wells and places the well junctions of its choice.

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 bit45=0 bit90=0
.csparam kit_wells={kit_wells}

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50

* block and its coils
xdut x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n b45 b90 vdd 0
+ pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n
+ pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n rf_block
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n
+ y45_p y45_n y90_p y90_n 0 rf_coils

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
let word_bits = 2

* run the four words, 00 to 11
foreach msb 0 1
  foreach lsb 0 1
    alterparam bit45=$lsb
    alterparam bit90=$msb
    reset

    * The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these
    * areas. Roundoff across that conductance upset the operating point, so rs is set to zero.
    if kit_wells = 1
      foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
        altermod $junction:diodeint rs=0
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
    wrdata sparam_{$msb}{$lsb}.dat s21_re s21_im s11_re s11_im s22_re s22_im
  end
end
print n_points f_start f_stop kit_wells word_bits
.endc
