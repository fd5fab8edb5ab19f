* coil lumped spiral

* Model each coil as L with the series loss of Q = 15 at 2.44 GHz, because the kit
* has no inductor model. The coils are not drawn.
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/15}
.ends coil

* Coils of tabwakelna
* lg_coil: gate coil, cancels Im{Zin} at lgo with its pad (make sizing, step 4)
* ls_coil: source coil; with the vssrf downbonds it makes the degeneration (step 3)
* lt_coil: tank coil, loaded to Q ~4 by Rt in the core
* Lg and Ls are trimmed on the extracted core (sp bench) to centre the input between the
* two model settings of its RF cells, whose gate capacitance differs by a third; Re{Zin}
* stays near 40 ohm, since more Ls costs S21 and the pad holds Re{Zin} under 50 ohm.
.param lg_coil=7.2n ls_coil=1.2n lt_coil=3.5n
