B-source pwl tone grew past its last point
==========================================

Symptom
  The first ``hot_switching`` deck stopped with "Timestep too small" at a coil node of the RF path, at
  88 ns with the tone at +4 dBm and at 176 ns with it at 0 dBm, in word 11 before any bit had moved.
  ``compression`` runs the same word up to +22 dBm without trouble.

Cause
  The tone's envelope was ``pwl(time, 0, 0, {t_first}, {emf(p_max_rf)})``, which ends at t_first. Past
  its last point a B-source pwl carries on along its last segment, so the envelope kept rising, by
  about 19 dB at 88 ns. The p-wells forward-bias above +24 dBm, and the step control failed there. The
  envelope of ``compression`` ends at the end of the run, so it never left its points.

Fix
  The envelope holds a last point at the end of the run (t_switch + t_after). Every B-source pwl of
  the benches must end at or after the end of its transient.
