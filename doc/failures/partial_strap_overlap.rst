No via where a strap ends on a stripe
=====================================

Symptom
  A metal5 strap that lay on a 40 um metal4 stripe over 1.0 um of its 1.6 um width got no via, and the
  pdngen log gave ``[WARNING PDN-0110] No via inserted between met4 and met5`` at that crossing.

Cause
  pdngen sets the met4 to met5 via only where the overlap holds the cut (0.8 um) with its metal4
  enclosure, about 1.42 um. A scan in 0.05 um steps found offsets without a via of one net for stripes
  28.0 um tall, where a strap of that net lies across one end of the stripe or the other.

Fix
  A stripe must be at least one pitch and one strap tall (28.8 um), so that one whole strap of each net
  lies on it at any height. The known-answer cases keep every partial overlap under 1.3 um, clear of
  the threshold.
