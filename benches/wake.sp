* Wake-up and supply current of the whole macro

.include ../circuits/clasp_beam_shifter.spice

.param vdd=1.8 f_rf=2.44e9 t_clk=62.5n t_en=72.5n t_end=1.02u
.param a_side=0.1414

* time step
* Against 5 ps at ss_cold, 20 ps read wake-up 0.4 ns short and supply current 0.15 uA high, far inside
* both margins. A finer step lengthens the run in proportion and would not fit the CPU budget.
.param tran_step=20p
.csparam tran_step={tran_step}

* supply through 0.1 ohm
* The rail's own resistance is kept, because an ideal source on vdd stalled Newton at clock
* edges once the cores were extracted.
vdd vdds 0 {vdd}
rvdd vdds vdd 0.1

* clock, enable and word through 50 ohm with 1 ns edges
* en rises 10 ns after a rising clock edge, clear of the recovery and removal windows.
vclk clks 0 pulse(0 {vdd} 0 1n 1n {t_clk/2-1n} {t_clk})
rclk clks clk 50
ven ens 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren ens en 50
vw0 w0s 0 {vdd}
rw0 w0s word_0 50
vw1 w1s 0 {vdd}
rw1 w1s word_1 50

* tone at -10 dBm available, 50 ohm each side
vsp sp 0 sin(0 {a_side} {f_rf})
vsn sn 0 sin(0 {-a_side} {f_rf})
rsp sp rf_in_p 50
rsn sn rf_in_n 50
xdut rf_in_p rf_in_n rf_out_p rf_out_n en clk word_0 word_1 ready vdd 0 clasp_beam_shifter
rlp rf_out_p 0 50
rln rf_out_n 0 50

* host input on ready
cready ready 0 5f

* Gear rides through the clock edges where trapezoidal integration stalled, and
* bypass skips the idle logic cells between edges, which cut the run time to a third.
.option method=gear klu bypass=1

.save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(xdut.b45) v(xdut.b90) i(vdd)

.control
set wr_singlescale
set wr_vecnames

* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance stalled Newton and upset the operating point, so rs is set
* to zero before every analysis.
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.xrf.$junction:diodeint rs=0
end
print tran_step
tran $&tran_step 1.02u 0 $&tran_step

* hand the waveforms to the post script
let vin = v(sp) - v(sn)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata wake.dat vin vout
let f_rf = 2.44e9
let t_en = 72.5e-9
let t_clk = 62.5e-9
let hold_cycles = 5
let t_end = 1.02e-6
print f_rf t_en t_clk hold_cycles t_end

* take supply current over 4 cycles with the word held
* The window opens 300 ns, over five gate time constants, after the last switch change. With the word
* held every cycle draws alike, and at tt 4 cycles read 2.423 uA against 2.428 uA over 16, for 0.75 us
* less of the run.
meas tran t_b45 when v(xdut.b45)=0.9 rise=1
meas tran t_b90 when v(xdut.b90)=0.9 rise=1
let last_switch = t_b45
if t_b90 > last_switch
  let last_switch = t_b90
end
let idd_from = last_switch + 300e-9
let idd_to = idd_from + 4 * 62.5e-9
meas tran idd_mean avg i(vdd) from=$&idd_from to=$&idd_to
let idd_ua = -idd_mean * 1e6
let last_switch_us = last_switch * 1e6
let idd_window_us = idd_from * 1e6
print last_switch_us idd_window_us idd_ua

* record the analysis time in the log
rusage time
.endc
.end
