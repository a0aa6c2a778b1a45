Swap bleed banks lost to identical generated cells
==================================================

Symptom
  The first drawn ``cross180`` with its mid-node bleeds held one bleed bank of the four, and Magic's log
  read "Can't place a cell on an exact copy of itself", then "Couldn't find a cell use named
  xbleed_ma_p". The script went on and wrote the GDS without an error.

Cause
  The four banks were generated before any was placed, so they all came out of the generator at the
  origin. They have the same parameters, so each later one was an exact copy of the first on the same
  spot, and Magic dropped it.

Fix
  Each bank is moved aside as soon as it is generated, and later placed under its mid bus. All four banks
  are drawn, and DRC and LVS of the swap pass.
