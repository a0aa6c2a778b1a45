* Lumped coils, Q of 15 at 2.44 GHz

* series coil
.subckt coil a b l=1n
lcoil a mid {l}
rloss mid b {2*3.14159265*2.44e9*l/15}
.ends coil

* centre-tapped line-to-line coil, l in each half
* Each half holds its differential-mode inductance, mutual part included, so the common mode of a real
* coupled coil is not modelled.
.subckt coil_ct a tap b l=1n
la a ma {l}
rla ma tap {2*3.14159265*2.44e9*l/15}
lb b mb {l}
rlb mb tap {2*3.14159265*2.44e9*l/15}
.ends coil_ct
