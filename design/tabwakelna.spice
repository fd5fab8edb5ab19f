* tabwakelna top level

* Model setting of the extracted core's drawn RF cells (layout/cells_netlist.py): 1 keeps
* the model's own overlap and fringe capacitance, which Magic does not extract
.param core_pre_layout=1

.subckt tabwakelna rfin rfout iref on pre lg lp iok vdd vss vssrf

* Coils (design/coil.spice)
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}

* Blocks
Xcore lgo g src tank vcas lgon hg lpon vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre lg lp vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf

* Pads of the RF pins: lgo (Lg is an outside part) and rfout
* The input pad returns on vssrf, its substrate ring tied there: returned on vss, its
* capacitance fed the vss wires' bounce into the input (package K 1.01 against 1.44 at
* ff_cold with the vss downbonds twice as long).
Xpadin lgo vdd vssrf lna_esd
Xpadout rfout vdd vss lna_esd

* Return diodes: vss and vssrf back to back, so that a zap from lgo to vss has a path.
* DRA is n+ at vssrf in the substrate; DRB is p+ at vssrf in an n-well tied to vss.
XDRA vdd vssrf vss diodevss_2kv
XDRB vss vssrf vss diodevdd_2kv
.ends tabwakelna
