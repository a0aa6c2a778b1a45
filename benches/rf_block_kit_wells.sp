* S-parameters of the drawn RF block with the kit's well diodes, four words

* Run on the block's own extraction, whose well capacitors layout/own_extraction.tcl has taken out,
* so that core_wells counts each junction once in their place.
.param kit_wells=1
xw45 pw45_1p pw45_2p pw45_3p pw45_4p pw45_1n pw45_2n pw45_3n pw45_4n dnw45_p dnw45_n 0 core_wells
xw90 pw90_1p pw90_2p pw90_3p pw90_4p pw90_1n pw90_2n pw90_3n pw90_4n dnw90_p dnw90_n 0 core_wells
.include rf_block_sparam.inc
.end
