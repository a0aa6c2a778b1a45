* Word change under RF, 00 to 11 and back

.include ../circuits/clasp_beam_shifter.spice

.param word_bits=2
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 vdd 0 clasp_rf

* The 2-bit path has no swap, so b180 is loaded and left.
rb180_load b180 0 1meg

.include switches.inc
.include hot_switching.inc
.end
