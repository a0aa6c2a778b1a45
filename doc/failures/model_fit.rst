Unit model fit
==============

Four faults of the first model fit, each found on the tt block runs of the extracted cores.

Local minimum of the network fit
  Started from one guess (Cp 0.3 pF, Ct 0.3 pF), the network fit of hplp45 ended with Ron of the shunt
  stack near zero and 5.6 deg of phase error. The shunt arm and the T node capacitance trade off against
  each other. The fit now starts from a grid of three Cp and three Ct values and keeps the best end,
  which gives 0.009 deg for hplp45 and 0.035 deg for hplp90.

Odd polynomial could not follow the switch
  A current of k3 v^3 + k5 v^5 on each off switch, fitted to the compression steps, left 0.15 dB rms
  error and put 0.09 dB of compression at +10 dBm where the transistors show 0.004 dB. The off stack
  turns on steeply near 2 V_T and then conducts like a resistor. The model now uses a smoothed turn-on
  (onset, smoothing and channel conductance, the last bounded by the switch's on conductance), which
  fits the compression steps to 0.02 to 0.09 dB rms.

Leakage in the two-tone spectrum
  The decks wrote the sample step with six digits, so the 156,160-sample window was 2.4e-7 longer than
  the tones' whole periods. The tones leaked into their neighbours at -61 dBc, which read as IM3 even
  with the odd term switched off. The step is now written with twelve digits, and the IM3 floor of the
  linear model is -153 dBc.

Unknown model parameter ignored
  The cards gave tau_s and tau_p while the module still had one tau_g. ngspice warned
  "unrecognized parameter - ignored" and ran on with the default, so the model settled in 24 ns where
  it should have taken 40 ns. The bench now fails any run whose log holds that warning.
