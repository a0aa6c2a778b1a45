Joined fingers stalled the wake transient
=========================================

Symptom
  With the fingers of each extracted switch joined into one device written as ``w=480 nf=12`` with the
  summed junction areas and perimeters, ``wake`` at tt stopped at 156.25 ns, a falling clock edge, with
  "Timestep too small ... trouble with node vdd#branch". Without device bypass it stopped at 93.75 ns,
  and with rshunt at 218.75 ns, each a falling clock edge. The schematic, which writes the switches the
  same way, and the netlist with one device per finger both ran through.

Cause
  Not found. The failure needs the summed perimeters: the same joined devices without pd and ps ran
  through. It was seen only with the extracted capacitors in the netlist.

Fix
  ``layout/own_extraction.tcl`` writes each joined switch as one finger of the drawn width with
  ``m`` (and the kit's ``mult``) set to the finger count, and the mean areas and perimeters of its
  fingers. That is the form LVS accepts for parallel fingers. It ran ``wake`` through, and ``sparam`` at
  tt gave 1.4674 dB, 0.3144 deg and 22.029 dB against 1.4676 dB, 0.3146 deg and 22.029 dB with one
  device per finger.
