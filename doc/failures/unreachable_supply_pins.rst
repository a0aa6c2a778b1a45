Supply pins out of the chip grid's reach
========================================

Symptom
  With the 2-bit macro's LEF placed under the stock sky130hd grid, pdngen stops before it sets a
  single via: ``[ERROR PDN-0006] vss on met2 is blocked by obstructions on met3, met4, met5``. A
  hand-made LEF with both pins as metal3 fingers and metal5 open above them gets through pdngen but
  gets no via at any offset (``tests/cases/supply_fingers.lef``).

Cause
  The supply pins are a metal3 finger (vdd) and a metal2 finger (vss) at one corner of the control
  edge. Magic's ``lef write -hide`` obstructs metal3 around them, metal4 over the whole macro and
  metal5 over one box from y = 24 um to the coil edge. The stock macro grid only joins the chip's
  metal5 to metal4 pins where a strap crosses them, so neither finger can be reached.

Fix
  The pins must be vertical metal4 stripes of each net under a strip free of metal5 at least
  28.8 um tall, with metal5 obstructed region by region. ``make supply-reach`` fails until they are.
