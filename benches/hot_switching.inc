* Word change under RF at the stated maximum input

* Included after switches.inc by a deck that sets word_bits and places the RF path as xdut between
* rf_in and rf_out, with its controls on b45, b90 and b180. Every bit flips at t_switch, which moves
* every switch: from the word of bit45, bit90 and bit180 to its complement, then, in a second run, back.

.param vdd=1.8 bit45=0 bit90=0 bit180=0
.param tran_step=10p
.csparam tran_step={tran_step}
.csparam word_bits={word_bits}
.csparam first45={bit45}
.csparam first90={bit90}
.csparam first180={bit180}

* plan
* The tone is held for 200 ns before the change, as the step at the stated maximum of compression.inc,
* so that the mid nodes of the off stacks have settled on their bleeds. The record runs on for five
* gate time constants (Rg Cg under 30 ns) after the change.
.param f_rf=2.44e9 t_first=10n t_switch=200n t_after=150n t_edge=1n t_before=20n
.csparam f_rf={f_rf}
.csparam p_max_rf_dbm={p_max_rf}
.csparam t_switch={t_switch}
.csparam t_before={t_before}
.csparam t_stop={t_switch+t_after}

* available power of the 100 ohm differential source, as the EMF of each side
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))/2}

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 pwl(0 {bit45*vdd} {t_switch} {bit45*vdd} {t_switch+t_edge} {(1-bit45)*vdd})
rb45 b45s b45 50
vb90 b90s 0 pwl(0 {bit90*vdd} {t_switch} {bit90*vdd} {t_switch+t_edge} {(1-bit90)*vdd})
rb90 b90s b90 50
vb180 b180s 0 pwl(0 {bit180*vdd} {t_switch} {bit180*vdd} {t_switch+t_edge} {(1-bit180)*vdd})
rb180 b180s b180 50

* tone at the stated maximum, 50 ohm each side
* The last point must lie at the end of the run, because a B-source pwl extrapolates its last segment.
bsp sp 0 v = pwl(time, 0, 0, {t_first}, {emf(p_max_rf)}, {t_switch+t_after}, {emf(p_max_rf)}) * sin({6.283185307*f_rf}*time)
bsn sn 0 v = -v(sp)
rsp sp rf_in_p 50
rsn sn rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* No device bypass: bypass skips a device whose terminals moved less than the tolerance, and so read
* the nodes behind large resistors (p-wells, stack mid nodes, gates) up to 34 mV off through the word
* change at +4 dBm.
.option method=gear klu bypass=0

.control
set wr_singlescale
set wr_vecnames
print f_rf p_max_rf_dbm t_switch t_before t_stop tran_step word_bits

* save the output and the switch terminals
save v(rf_out_p) v(rf_out_n) v(vdd)
foreach node $terminals
  save v(xdut.$node)
end

* run the change and its reverse
* The kit's p-well to deep n-well diode gets rs = 0 before every analysis, as in compression.inc.
foreach direction 0 1
  let from45 = abs(first45 - $direction)
  let from90 = abs(first90 - $direction)
  let from180 = abs(first180 - $direction)
  alterparam bit45=$&from45
  alterparam bit90=$&from90
  alterparam bit180=$&from180
  reset
  foreach junction xw45.xj1_p xw45.xj2_p xw45.xj3_p xw45.xj4_p xw45.xj1_n xw45.xj2_n xw45.xj3_n xw45.xj4_n xw90.xj1_p xw90.xj2_p xw90.xj3_p xw90.xj4_p xw90.xj1_n xw90.xj2_n xw90.xj3_n xw90.xj4_n
    altermod xdut.$junction:diodeint rs=0
  end
  set word = "$&from90$&from45"
  if word_bits = 3
    set word = "$&from180$&from90$&from45"
    foreach junction xja1_p xja2_p xja1_n xja2_n xjb1_p xjb2_p xjb1_n xjb2_n
      altermod xdut.xw180.$junction:diodeint rs=0
    end
  end
  tran $&tran_step $&t_stop 0 $&tran_step
  rusage time
  let vout = v(rf_out_p) - v(rf_out_n)

  * write the output and the terminals from t_before ahead of the change, in a plot of their own
  set run = $curplot
  setplot new
  let lo = length({$run}.time) * mean({$run}.time lt t_switch - t_before)
  let hi = length({$run}.time) - 1
  let time = {$run}.time[lo,hi]
  setscale time
  let vout = {$run}.vout[lo,hi]
  let vdd = {$run}.v(vdd)[lo,hi]
  foreach node $terminals
    let {$node} = {$run}.v(xdut.$node)[lo,hi]
  end
  wrdata hot_switching_{$word}.dat vout vdd $terminals
  echo "hot switching run from word $word"
  setplot $run
end
.endc
