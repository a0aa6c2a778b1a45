* Supply current of the drawn macro, clocked with the word held

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 t_clk=62.5n t_en=72.5n

* step ceiling
* With no RF tone, 1 ns resolves the 1 ns clock edges. make convergence checks it at a quarter.
.param tran_step=1n
.csparam tran_step={tran_step}

* supply through 0.1 ohm
vdd vdds 0 {vdd}
rvdd vdds vdd 0.1

* clock, enable and word 11 through 50 ohm with 1 ns edges
* en rises 10 ns after a rising clock edge, clear of the recovery and removal windows.
vclk clks 0 pulse(0 {vdd} 0 1n 1n {t_clk/2-1n} {t_clk})
rclk clks clk 50
ven ens 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren ens en 50
vw0 w0s 0 {vdd}
rw0 w0s word_0 50
vw1 w1s 0 {vdd}
rw1 w1s word_1 50

* macro with its coils, and 50 ohm on each RF port with no tone
xdut x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n en clk word_0 word_1 ready vdd 0
+ clasp_macro
xcoils rf_in_p rf_in_n rf_out_p rf_out_n x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n
+ y45_p y45_n y90_p y90_n 0 rf_coils
rinp rf_in_p 0 50
rinn rf_in_n 0 50
routp rf_out_p 0 50
routn rf_out_n 0 50

* host input on ready
cready ready 0 5f

* Gear rides through the clock edges, and bypass skips the idle logic cells between them.
.option method=gear klu bypass=1

.save v(xdut.b45) v(xdut.b90) i(vdd)

.control
set wr_singlescale
set wr_vecnames
print tran_step
tran 0.1n 2.1u 0 $&tran_step

* hand the bits and the supply current to the post script
* The window opens 300 ns, over five gate time constants, after the last change of b45 or b90, and
* takes 16 clock cycles with the word held.
let b45 = v(xdut.b45)
let b90 = v(xdut.b90)
let idd = i(vdd)
wrdata macro_supply.dat b45 b90 idd
let v_switch = 0.9
let t_clk = 62.5e-9
let cycles = 16
let delay = 300e-9
print v_switch t_clk cycles delay

* record the analysis time in the log
rusage time
.endc
.end
