* Lumped coil, Q = 12 at 28 GHz
.subckt coil a b l=200p
.param rs={2*3.14159265*28e9*l/12}
L1 a m {l}
R1 m b {rs}
.ends coil
