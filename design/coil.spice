* coil lumped spiral

* Model each coil as L with the series loss of Q = 15 at 2.44 GHz, because the kit
* has no inductor model. The coils are not drawn.
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/15}
.ends coil

* Coils of tabwakelna
* lg_coil: gate coil, cancels Im{Zin} behind Cdc (make sizing, step 4)
* ls_coil: source coil; with the vssrf downbonds it makes the degeneration (step 3)
* lt_coil: tank coil, loaded to Q ~4 by Rt in the core
.param lg_coil=6.5n ls_coil=0.73n lt_coil=3.5n
