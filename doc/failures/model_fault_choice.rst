Circuit slips that the model did not see
========================================

The first circuit slips tried as the planted fault of the model bench moved none of its rows. Each was
drawn and extracted in a copy of the project and run through the model bench at tt.

=============================================== ============================= =====================
Slip                                            IIP3, 0 and +10 dBm a tone    Phase against model
=============================================== ============================= =====================
None                                            35.9 and 22.4 dBm             0.05 deg
Gate feeds at 0.5 um, about 80 times too small  47.1 dBm at 0 dBm             0.16 deg
Body feeds at 0.5 um                            43.1 and 22.6 dBm             0.15 deg
Body line driven to vdd                         31.9 dBm at 0 dBm             0.17 deg
hplp45 output series MIMs at half size          30.6 dBm at 0 dBm             0.25 deg
=============================================== ============================= =====================

The compression that sets IIP3 comes from the off shunt stack in the LP state. Its lower device has y
at RF ground, so it turns on when its drain swings past about 2 V_T, whether its gate floats behind
40 kohm or is held by a small resistor. The fit follows every changed network to a fraction of a
degree, because the unit's equations hold for any element values. A tenfold smaller series MIM stopped
the power sweep with a time step too small, which is no catch.

The planted fault is therefore a wiring slip above the cores: the cores' vdd pin tied to vss, which
leaves the deep n-wells unbiased. The unit runs of the model bench bias the cores as designed, and the
RF path then differs from the fitted model by 2.9 deg at tt (``tests/faults/unbiased_deep_nwell.patch``).
