* Imbalance between the differential halves of the 3-bit path, 2.44 GHz

.include ../circuits/clasp_beam_shifter3.spice

.param word_bits=3
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 b180 vdd 0 clasp_rf3

.include mismatch.inc
.end
