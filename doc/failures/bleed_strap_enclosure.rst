Core bleed strap short of its ring contact
==========================================

Symptom
  The first drawn ``hplp45`` with its mid-node bleeds failed DRC on m1.4, m1.5 and Magic's met1.4, all at
  x = 69.8 um and -69.8 um, the height of the bleed bars' top heads. LVS, the unit row and the planted
  fault passed.

Cause
  The metal1 strap that takes each bleed's far end to the substrate ring stopped at the centre line of
  the ring, where its viali contact sits. The contact then had no metal1 beyond it on the outer side.

Fix
  The strap is carried on 0.145 um past the contact centre, as the risers are at their ring contacts.
  The ring is wider than that, so the core keeps its bounding box, and DRC of both cores is clean.
