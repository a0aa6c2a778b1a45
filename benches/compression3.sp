* Input 1 dB compression of the 3-bit path, worst core word with the swap straight and crossed

.include ../circuits/clasp_beam_shifter3.spice

* Word 00 compresses first in the 2-bit path at every corner, because its shunt stacks are off.
.param word_bits=3 core_word=0
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 b180 vdd 0 clasp_rf3

.include switches.inc
.include switches3.inc
.include compression.inc
.end
