* coil: lumped model of an on-chip spiral, Q = 15 at 2.44 GHz.
* Ports: a b. Parameter: l (henry). Series loss r = 2*pi*2.44 GHz * l / 15.
* The kit has no inductor model; the coils are not drawn (the tabwakelna
* specification, section 3) and stay this model in every bench.
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/15}
.ends coil
