* S-parameters of the drawn RF block, four words

* Magic's extraction of the block holds each well junction once, as a linear capacitor, so no diode
* is placed on the well pins.
.param kit_wells=0
.include rf_block_sparam.inc
.end
