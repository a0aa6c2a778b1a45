Maximum RF input
----------------

Every switch of the cores and of the swap is a stack of two nfet_01v8 with its gate and its p-well fed
through 40 kohm, so both follow the channel at RF and an off stack splits the voltage across it. The kit
documents nfet_01v8 by the range in which its models are valid (SKY130 device details, "The 1.8 V NMOS
FET"): VGS and VDS from 0 to 1.95 V and VBS from +0.3 to -1.95 V. The maximum RF input is judged
against that range on these voltages of every switch device:

- \|Vds\| of every device, and \|Vgs\| and \|Vgd\| of the off devices, at most 1.95 V
- the reverse voltage from drain or source to the p-well, at most 1.95 V
- the forward voltage from the p-well to drain, source or deep n-well, at most 0.3 V

The gate of an on device is not judged against the RF input. Its gate sits at vdd over a channel at
0 V, so at 1.98 V, the top of the supply range, it is already 30 mV past the kit's range with no RF
(1.989 V at ff_hot and 0 dBm, 1.995 V at +4 dBm). The p-well to deep n-well junction is reverse-biased
by vdd through the deep n-well feed. It is the kit's well diode and not part of the nfet, so its
reverse voltage (1.89 to 2.32 V at +4 dBm) is listed and not judged.

The ``compression`` bench of each variant saves the terminals of every switch device of the extracted
cores and swap in each word it runs, and prints these voltages at each input step (``switchN_*``). The
rows ``switch_voltage_max_input`` and ``switch_forward_max_input`` hold them within the kit's range at
the candidate maximum input of +4 dBm (100 ohm differential, available power), on a step held 1.2 us.

Stated maximum input
~~~~~~~~~~~~~~~~~~~~

No absolute maximum RF input can be stated for a steady tone on the present cores. The node between the
two devices of each off shunt stack has no DC path, and under RF it charges negative until the p-well
junctions at that node conduct. The forward p-well voltage then settles at 0.33 to 0.42 V, past the
kit's +0.3 V, at nearly any input, and only the time to get there depends on the input
(``doc/failures/floating_shunt_mid_node.rst``). A bleed on each mid node is the proposed fix.

The forward voltage of a steady tone, worst word of the 2-bit macro, after 2 us:

============= ======== ============= ================== ==================
Corner        Input    Forward (V)   Largest Vds (V)    Settled after
============= ======== ============= ================== ==================
tt            +4 dBm   0.330         0.552              about 1 us
tt            +1 dBm   0.345         0.489              about 400 ns
ss_cold       +4 dBm   0.410         0.650              about 500 ns
ss_cold       +1 dBm   0.419         0.571              about 400 ns
ss_cold       -6 dBm   0.386         0.455              about 800 ns
ss_cold       -12 dBm  above 0.345   above 0.38         not by 2 us
============= ======== ============= ================== ==================

On the 80 ns steps of the sweep, before the mid nodes have charged, \|Vds\| is the first judged voltage
to reach 1.95 V, and only above +20 dBm: at +21.1 dBm (tt), +20.9 dBm (ss_cold) and +21.7 dBm (ff_hot)
for the 2-bit macro. The 3-bit variant stays below 1.95 V up to +22 dBm at every corner. The off gates
and the reverse junctions stay below 1.95 V up to +22 dBm everywhere. The input P1dB and IIP3 figures
of this datasheet are therefore taken past the forward range, as characterisation figures.

Voltages at +4 dBm
~~~~~~~~~~~~~~~~~~

Worst device and word, on the step held 1.2 us (tt of the 3-bit variant on a step of 800 ns):

==================== ============ ============ ============ ============
Voltage (V)          2-bit tt     2-bit ff_hot 3-bit tt     Kit's range
==================== ============ ============ ============ ============
\|Vds\|                0.552        0.439        0.549        1.95
\|Vgs\|, off           0.329        0.233        0.327        1.95
\|Vgd\|, off           0.337        0.239        0.335        1.95
Reverse junction     0.241        0.217        0.238        1.95
Forward junction     0.330        0.222        0.330        0.3
Gate of on device    1.813        1.994        1.814        not judged
==================== ============ ============ ============ ============

Hot switching
~~~~~~~~~~~~~

``make hot-switching`` flips every bit at once under a tone of +4 dBm held 1.2 us, from word 00 to 11
and back (2-bit) and from 000 to 111 and back through the swap (3-bit), and reads the same voltages over
each RF period of the 150 ns after the change. The gates move through their 40 kohm feeds for about
30 ns. While a gate passes mid-supply its device counts as off with about 0.92 V from gate to channel,
which sets the largest judged voltage through the change. \|Vds\| rises no higher than its steady value
before the change. The forward voltage rises by about 0.01 V for a few ns after the change, over a
steady value that is already past the kit's range. The steady values after the change are read 150 ns
after it, before the mid nodes of the stacks that have turned off have charged again.

At tt:

============ ============ ============ ============ ============ ================
Change       Judged       Forward      Judged       Forward      Largest forward
             before (V)   before (V)   through (V)  through (V)  after (V)
============ ============ ============ ============ ============ ================
00 to 11     0.549        0.328        0.923        0.340        0.208
11 to 00     0.291        0.215        0.918        0.265        0.249
000 to 111   0.549        0.330        0.930        0.339        0.247
111 to 000   0.449        0.289        0.923        0.335        0.261
============ ============ ============ ============ ============ ================
