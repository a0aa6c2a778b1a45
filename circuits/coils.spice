* Lumped coils, Q of 15 at 2.44 GHz

* integrator's coil tolerance
* coil_error scales every coil, coil_q sets the Q at 2.44 GHz, and coil_feed adds a lossless series
* inductance on each pin for the wires between the macro edge and the coil. The defaults are the
* coils that the network was sized for, and the tolerance run moves them.
.param coil_error=0 coil_q=15 coil_feed=0

* series coil
.subckt coil a b l=1n
lcoil a mid {l*(1+coil_error) + 2*coil_feed}
rloss mid b {2*3.14159265*2.44e9*l*(1+coil_error)/coil_q}
.ends coil

* centre-tapped line-to-line coil, l in each half
* Each half holds its differential-mode inductance, mutual part included, so the common mode of a real
* coupled coil is not modelled. The tap carries no current in differential drive, so no feed is put on it.
.subckt coil_ct a tap b l=1n
la a ma {l*(1+coil_error) + coil_feed}
rla ma tap {2*3.14159265*2.44e9*l*(1+coil_error)/coil_q}
lb b mb {l*(1+coil_error) + coil_feed}
rlb mb tap {2*3.14159265*2.44e9*l*(1+coil_error)/coil_q}
.ends coil_ct
