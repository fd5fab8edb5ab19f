* tabwakelna top level
.subckt tabwakelna rfin rfout iref on pre vdd vss vssrf

* Coils (design/coil.spice)
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}

* Blocks
Xcore lgo g src tank vcas vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vdd vss lna_bias
Xpd on pre vbd vbf g vsd vbs vcas vdd vss lna_pdwake
Xbuf tank vbs on rfout vdd vss lna_buf
.ends tabwakelna
