* Input 1 dB compression of the RF path
*
* Included by a deck that sets word_bits and places the RF path as xdut between rf_in and rf_out, with
* its controls on b45, b90 and, for three bits, b180. Two bits run the four words; three bits run the
* core word core_word with the swap straight and crossed. The deck includes switches.inc (and, for
* three bits, switches3.inc) first, for the switch terminals that are saved at every step.

.param vdd=1.8 bit45=0 bit90=0 bit180=0
.csparam word_bits={word_bits}
.csparam core_word={core_word}

* time step
* At ss_cold, 20 ps read the gain 0.40 dB low and P1dB 0.5 dB low against converged runs. 10 ps cuts
* this to 0.07 and 0.24 dB for 1.7 times the run time. Below 10 ps device bypass, not the step, sets
* the P1dB error, which grows again to 0.57 dB at 2.5 ps.
.param tran_step=10p
.csparam tran_step={tran_step}

* step plan
* A reference step at 0 dBm, where the gain is linear, is followed by a step at the stated maximum RF
* input (p_max_rf, from switches.inc) and by steps across the knee near +15 dBm. Each step of the sweep
* lasts about four of the slowest body and gate time constants seen on the waveform (20 ns), and the
* post script fails any step whose gain still moves across its measuring window (the last t_window).
* The step at the stated maximum is held longer, so that the mid node of each off stack settles on its
* bleed (a few ns) and the switch voltages are read steady. At ss_cold on the schematic, with device
* bypass, 200 ns read the forward voltage within 0.1 mV of a 1.2 us hold. The post script fails the
* step if its switch voltages still move over its last t_drift.
.param f_rf=2.44e9 p_ref=0 t_first=10n t_ref=30n t_max_rf=200n t_drift=100n
.param p_start=10 p_step=2 n_steps=7 t_step=80n t_window=20n t_ramp=1n
.func step_end(k) {t_first + t_ref + t_max_rf + k*t_step}
.csparam t_stop={step_end(n_steps)}

* switch terminals
* They are written over the last t_peak of every step, where the gain has settled, to keep the files
* small.
.param t_peak=5n

* available power of the 100 ohm differential source, as the EMF of each side
.func emf(p) {sqrt(8*100*1e-3*pwr(10, p/10))/2}

* supply, and control through 50 ohm
vdd vdd 0 {vdd}
vb45 b45s 0 {bit45*vdd}
rb45 b45s b45 50
vb90 b90s 0 {bit90*vdd}
rb90 b90s b90 50
vb180 b180s 0 {bit180*vdd}
rb180 b180s b180 50

* tone at 0 dBm, then at the stated maximum, then from 10 to 22 dBm, 50 ohm each side
* Above 24 dBm the p-wells forward-bias and the step control fails, far past compression.
* The source spells out n_steps = 7 steps, so change both together.
bsp sp 0 v = pwl(time, 0, 0, {t_first}, {emf(p_ref)},
+ {t_first+t_ref}, {emf(p_ref)}, {t_first+t_ref+t_ramp}, {emf(p_max_rf)},
+ {step_end(0)}, {emf(p_max_rf)}, {step_end(0)+t_ramp}, {emf(p_start)},
+ {step_end(1)}, {emf(p_start)}, {step_end(1)+t_ramp}, {emf(p_start+1*p_step)},
+ {step_end(2)}, {emf(p_start+1*p_step)}, {step_end(2)+t_ramp}, {emf(p_start+2*p_step)},
+ {step_end(3)}, {emf(p_start+2*p_step)}, {step_end(3)+t_ramp}, {emf(p_start+3*p_step)},
+ {step_end(4)}, {emf(p_start+3*p_step)}, {step_end(4)+t_ramp}, {emf(p_start+4*p_step)},
+ {step_end(5)}, {emf(p_start+4*p_step)}, {step_end(5)+t_ramp}, {emf(p_start+5*p_step)},
+ {step_end(6)}, {emf(p_start+5*p_step)}, {step_end(6)+t_ramp}, {emf(p_start+6*p_step)},
+ {step_end(7)}, {emf(p_start+6*p_step)}) * sin({6.283185307*f_rf}*time)
bsn sn 0 v = -v(sp)
rsp sp rf_in_p 50
rsn sn rf_in_n 50
rlp rf_out_p 0 50
rln rf_out_n 0 50

* Gear rides through the fast edges where trapezoidal integration stalled. Device bypass is set before
* each transient below.
.option method=gear klu bypass=1

* plan as vectors for the post script
.csparam f_rf={f_rf}
.csparam p_ref_dbm={p_ref}
.csparam p_start_dbm={p_start}
.csparam p_step_db={p_step}
.csparam n_steps={n_steps}
.csparam t_first={t_first}
.csparam t_ref={t_ref}
.csparam t_step={t_step}
.csparam t_window={t_window}
.csparam p_max_rf_dbm={p_max_rf}
.csparam t_max_rf={t_max_rf}
.csparam t_drift={t_drift}
.csparam t_peak={t_peak}

.control
set wr_singlescale
set wr_vecnames

* hand the step plan to the post script
let r_load = 100
print f_rf r_load p_ref_dbm p_start_dbm p_step_db n_steps t_first t_ref t_step t_window tran_step word_bits
print p_max_rf_dbm t_max_rf t_drift t_peak

* save the output and the switch terminals
save v(rf_out_p) v(rf_out_n) v(vdd)
foreach node $terminals
  save v(xdut.$node)
end

* words of the word width, as swap, msb and lsb states
set swap_states = ( 0 )
set msb_states = ( 0 1 )
set lsb_states = ( 0 1 )
if word_bits = 3
  let core_msb = floor(core_word / 2)
  let core_lsb = core_word - 2 * core_msb
  set swap_states = ( 0 1 )
  set msb_states = ( $&core_msb )
  set lsb_states = ( $&core_lsb )
  print core_word
end

* run two transients per word
* The first, without device bypass, runs to the end of the step at the stated maximum and gives the
* switch voltages of the reference step and that step. Bypass skips a device whose terminals moved
* less than the tolerance, and so read the nodes behind large resistors (p-wells, stack mid nodes,
* gates) up to 38 mV off at +4 dBm. The second, with bypass, which took about 40 % of the time of a
* run without it, runs the whole plan and gives the gain of every step and the switch voltages of the
* sweep.
* The two can't share one run: an option set at a stop does not reach the transient that resumes.
* The kit's p-well to deep n-well diode carries rs = 9e-10 ohm um2, a few pico-ohms at these areas.
* Roundoff across that conductance stalled Newton and upset the operating point, so rs is set
* to zero before every analysis. Each transient's analysis time goes into the log.
let t_exact = t_first + t_ref + t_max_rf
foreach swap $swap_states
  set tag = ""
  if word_bits = 3
    set tag = "$swap"
  end
  foreach bit90 $msb_states
    foreach bit45 $lsb_states
      alterparam bit45=$bit45
      alterparam bit90=$bit90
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
      option bypass=0
      tran $&tran_step $&t_exact 0 $&tran_step
      rusage time
      set exact = $curplot
      option bypass=1
      tran $&tran_step $&t_stop 0 $&tran_step
      let vout = v(rf_out_p) - v(rf_out_n)
      wrdata compression_{$tag}{$bit90}{$bit45}.dat vout
      rusage time

      * write the switch terminals of every window into a plot of their own, the first three windows
      * from the run without bypass
      set run = $curplot
      setplot new
      unset appendwrite
      * windows: the reference, the stated maximum t_drift before its end and at its end, the sweep
      let step = 0
      while step le n_steps + 2
        let stop = t_first + t_ref + (step gt 0) * (t_max_rf - t_drift) + (step gt 1) * (t_drift + (step - 2) * t_step)
        set from = $run
        if step le 2
          set from = $exact
        end
        let lo = length({$from}.time) * mean({$from}.time lt stop - t_peak)
        let hi = length({$from}.time) * mean({$from}.time le stop) - 1
        let time = {$from}.time[lo,hi]
        setscale time
        let vdd = {$from}.v(vdd)[lo,hi]
        foreach node $terminals
          let {$node} = {$from}.v(xdut.$node)[lo,hi]
        end
        wrdata switches_{$tag}{$bit90}{$bit45}.dat vdd $terminals
        set appendwrite
        unset wr_vecnames
        let step = step + 1
      end
      unset appendwrite
      set wr_vecnames
      setplot $run
      destroy $exact
    end
  end
end
.endc
