* coil lumped spiral
* The kit has no inductor model, so each coil is L with the series loss of Q = 15
* at 2.44 GHz. The coils are not drawn.
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/15}
.ends coil
