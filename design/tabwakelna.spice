* tabwakelna top level
.subckt tabwakelna rfin rfout iref on pre vdd vss vssrf

* Coils (lumped, Q = 15, not drawn)
* Lg: gate coil, cancels Im{Zin} behind Cdc (sizing step 4)
XLg rfin lgo coil l=7.94n
* Ls: source coil; with the vssrf downbonds it makes the degeneration of sizing step 3
XLs src vssrf coil l=0.73n
* LT: tank coil, loaded to Q ~4 by Rt in the core
XLT tank vdd coil l=3.5n

* Blocks
Xcore lgo g src tank vcas vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vdd vss lna_bias
Xpd on pre vbd vbf g vsd vbs vcas vdd vss lna_pdwake
Xbuf tank vbs on rfout vdd vss lna_buf
.ends tabwakelna
