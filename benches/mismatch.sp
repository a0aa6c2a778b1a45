* Imbalance between the differential halves, 2.44 GHz

.include ../circuits/clasp_beam_shifter.spice

.param mc_mm_switch=1
.param vdd=1.8 bit45=0 bit90=0

* supply and control through 50 ohm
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
set units=degrees

* run the four words
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
ac lin 1 2.44g 2.44g
let a00 = abs(db(v(rf_out_p) / v(rf_out_n)))
let p00 = abs(ph(-v(rf_out_p) / v(rf_out_n)))
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
ac lin 1 2.44g 2.44g
let a01 = abs(db(v(rf_out_p) / v(rf_out_n)))
let p01 = abs(ph(-v(rf_out_p) / v(rf_out_n)))
alterparam bit45=0
alterparam bit90=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
ac lin 1 2.44g 2.44g
let a10 = abs(db(v(rf_out_p) / v(rf_out_n)))
let p10 = abs(ph(-v(rf_out_p) / v(rf_out_n)))
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
ac lin 1 2.44g 2.44g
let a11 = abs(db(v(rf_out_p) / v(rf_out_n)))
let p11 = abs(ph(-v(rf_out_p) / v(rf_out_n)))

* keep the worst word
let amplitude_imbalance_db = ac1.a00
let phase_imbalance_deg = ac1.p00
foreach word ac2.a01 ac3.a10 ac4.a11
  let each = $word
  if each > amplitude_imbalance_db
    let amplitude_imbalance_db = each
  end
end
foreach word ac2.p01 ac3.p10 ac4.p11
  let each = $word
  if each > phase_imbalance_deg
    let phase_imbalance_deg = each
  end
end
print amplitude_imbalance_db phase_imbalance_deg
.endc
.end
