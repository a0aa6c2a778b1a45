* Supply current of the macro, clocked with the word held
*
* Included by a deck that sets word_bits and kit_wells and places the macro as xdut with its coils, its
* word pins held at the word of its choice and 50 ohm on each RF port with no tone. kit_wells is 1 where
* the kit's well diodes sit in the deck's top level (xdut.xrf), and 0 for a drawn macro's extraction.

.param vdd=1.8 t_clk=62.5n t_en=72.5n
.csparam word_bits={word_bits}
.csparam kit_wells={kit_wells}

* step ceiling
* With no RF tone, 1 ns resolves the 1 ns clock edges. make convergence checks it at a quarter.
.param tran_step=1n
.csparam tran_step={tran_step}

* supply through 0.1 ohm
vdd vdds 0 {vdd}
rvdd vdds vdd 0.1

* clock and enable through 50 ohm with 1 ns edges
* en rises 10 ns after a rising clock edge, clear of the recovery and removal windows.
vclk clks 0 pulse(0 {vdd} 0 1n 1n {t_clk/2-1n} {t_clk})
rclk clks clk 50
ven ens 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren ens en 50

* 50 ohm on each RF port
rinp rf_in_p 0 50
rinn rf_in_n 0 50
routp rf_out_p 0 50
routn rf_out_n 0 50

* host input on ready
cready ready 0 5f

* Gear rides through the clock edges, and bypass skips the idle logic cells between them.
.option method=gear klu bypass=1

.control
set wr_singlescale
set wr_vecnames

* The kit's p-well to deep n-well diode of the 3-bit top level carries rs = 9e-10 ohm um2, a few
* pico-ohms at these areas. Roundoff across that conductance stalls Newton, so rs is set to zero.
if kit_wells = 1
  foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n xw180.xja1_p xw180.xja2_p xw180.xja1_n xw180.xja2_n xw180.xjb1_p xw180.xjb2_p xw180.xjb1_n xw180.xjb2_n
    altermod xdut.xrf.$junction:diodeint rs=0
  end
end
print tran_step
tran 0.1n 2.1u 0 $&tran_step

* hand the bits and the supply current to the post script
* The window opens 300 ns, over five gate time constants, after the last change of any bit, and
* takes 16 clock cycles with the word held.
let b45 = v(xdut.b45)
let b90 = v(xdut.b90)
let idd = i(vdd)
if word_bits = 3
  let b180 = v(xdut.b180)
  wrdata macro_supply.dat b45 b90 b180 idd
else
  wrdata macro_supply.dat b45 b90 idd
end
let v_switch = 0.9
let t_clk = 62.5e-9
let cycles = 16
let delay = 300e-9
print v_switch t_clk cycles delay
print word_bits

* record the analysis time in the log
rusage time
.endc
