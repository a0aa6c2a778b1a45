* Word change under RF through the polarity swap, 000 to 111 and back

.include ../circuits/clasp_beam_shifter3.spice

.param word_bits=3
xdut rf_in_p rf_in_n rf_out_p rf_out_n b45 b90 b180 vdd 0 clasp_rf3

.include switches.inc
.include switches3.inc
.include hot_switching.inc
.end
