* S-parameters of the RF path, four words

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 bit45=0 bit90=0

* supply and control through 50 ohm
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

* run the four words
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance upset the operating point, so rs is set to zero before every analysis.
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
sp lin 9 2.40g 2.48g
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
sp lin 9 2.40g 2.48g
alterparam bit45=0
alterparam bit90=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
sp lin 9 2.40g 2.48g
alterparam bit45=1
reset
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.$junction:diodeint rs=0
end
sp lin 9 2.40g 2.48g

* take each word's phase error against the reference
setplot sp4
let e1 = ph(sp2.S_2_1 / sp1.S_2_1 * (cos(-45) + j(sin(-45))))
let e2 = ph(sp3.S_2_1 / sp1.S_2_1 * (cos(-90) + j(sin(-90))))
let e3 = ph(sp4.S_2_1 / sp1.S_2_1 * (cos(-135) + j(sin(-135))))
let rms = sqrt((e1 * e1 + e2 * e2 + e3 * e3) / 4)
let rms_phase_error_deg = vecmax(rms)

* take the worst loss and match over words and band
let il_00_db = vecmax(-db(sp1.S_2_1))
let il_01_db = vecmax(-db(sp2.S_2_1))
let il_10_db = vecmax(-db(sp3.S_2_1))
let il_11_db = vecmax(-db(sp4.S_2_1))
let worst = il_00_db
if il_01_db > worst
  let worst = il_01_db
end
if il_10_db > worst
  let worst = il_10_db
end
if il_11_db > worst
  let worst = il_11_db
end
let il_max_db = worst

let rl_min_db = vecmin(-db(sp1.S_1_1))
let rl_each = vecmin(-db(sp1.S_2_2))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp2.S_1_1))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp2.S_2_2))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp3.S_1_1))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp3.S_2_2))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp4.S_1_1))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end
let rl_each = vecmin(-db(sp4.S_2_2))
if rl_each < rl_min_db
  let rl_min_db = rl_each
end

let rel_01_deg = mean(ph(sp2.S_2_1 / sp1.S_2_1))
let rel_10_deg = mean(ph(sp3.S_2_1 / sp1.S_2_1))
let rel_11_deg = mean(ph(sp4.S_2_1 / sp1.S_2_1))
* write the curves for the datasheet plots
let rel_01 = ph(sp2.S_2_1 / sp1.S_2_1)
let rel_10 = ph(sp3.S_2_1 / sp1.S_2_1)
let rel_11 = ph(sp4.S_2_1 / sp1.S_2_1)
let loss_00 = -db(sp1.S_2_1)
let loss_01 = -db(sp2.S_2_1)
let loss_10 = -db(sp3.S_2_1)
let loss_11 = -db(sp4.S_2_1)
set wr_singlescale
set wr_vecnames
wrdata sparam.dat rel_01 rel_10 rel_11 loss_00 loss_01 loss_10 loss_11

print il_00_db il_01_db il_10_db il_11_db
print rel_01_deg rel_10_deg rel_11_deg
print il_max_db rms_phase_error_deg rl_min_db
.endc
.end
