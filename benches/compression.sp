* Input 1 dB compression, four words

.include ../circuits/clasp_beam_shifter.spice

.param word_bits=2 core_word=0
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd 0 clasp_rf

* The 2-bit path has no swap, so b180 is loaded and left.
rb180_load b180 0 1meg

.include switches.inc
.include compression.inc
.end
