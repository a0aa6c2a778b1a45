* Whole macro through every word
*
* Included by a deck that sets word_bits, the word sources and their times, and places the macro as
* xdut with its word pins.

.param vdd=1.8 f_rf=2.44e9 t_clk=62.5n t_en=72.5n
.param a_side=0.1414
.csparam word_bits={word_bits}
.csparam t_end={t_end}

* time step
* Against 5 ps at ss_cold, 20 ps read the RMS phase error 0.41 deg high (0.88 against 0.48 deg), a tenth
* of the margin to the limit. A finer step lengthens the run in proportion and would not fit the CPU budget.
.param tran_step=20p
.csparam tran_step={tran_step}

* supply through 0.1 ohm
* The rail's own resistance is kept, because an ideal source on vdd stalled Newton at clock
* edges once the cores were extracted.
vdd vdds 0 {vdd}
rvdd vdds vdd 0.1

* clock and enable through 50 ohm with 1 ns edges
* Each word change comes half a period after a rising edge, one edge after ready.
vclk clks 0 pulse(0 {vdd} 0 1n 1n {t_clk/2-1n} {t_clk})
rclk clks clk 50
ven ens 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren ens en 50

* tone at -10 dBm available, 50 ohm each side
vsp sp 0 sin(0 {a_side} {f_rf})
vsn sn 0 sin(0 {-a_side} {f_rf})
rsp sp rf_in_p 50
rsn sn rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* host input on ready
cready ready 0 5f

* Gear rides through the clock edges where trapezoidal integration stalled, and
* bypass skips the idle logic cells between edges, which cut the run time to a third.
.option method=gear klu bypass=1

.save v(sp) v(sn) v(rf_out_p) v(rf_out_n) v(ready) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance stalled Newton and upset the operating point, so rs is set
* to zero before every analysis.
foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
  altermod xdut.xrf.$junction:diodeint rs=0
end
if word_bits = 3
  foreach junction xja1_p xja2_p xja1_n xja2_n xjb1_p xjb2_p xjb1_n xjb2_n
    altermod xdut.xrf.xw180.$junction:diodeint rs=0
  end
end
print tran_step
tran $&tran_step $&t_end 0 $&tran_step

* hand the waveforms to the post script
let vin = v(sp) - v(sn)
let vout = v(rf_out_p) - v(rf_out_n)
let ready = v(ready)
wrdata function.dat vin vout ready
meas tran vdd avg v(vdd) from=10n to=20n
let f_rf = 2.44e9
let t_en = 72.5e-9
let t_clk = 62.5e-9
print f_rf t_en t_clk

* print the constants one to a line, which keeps their plot's name off each
foreach name t_end word_bits t_word1 t_word2 t_word3
  print $name
end
if word_bits = 3
  let hold_cycles = 5
  print hold_cycles
  foreach name t_word4 t_word5 t_word6 t_word7 word_0 word_1 word_2 word_3 word_4 word_5 word_6 word_7
    print $name
  end
end

* record the analysis time in the log
rusage time
.endc
