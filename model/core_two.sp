* model core_two: two-tone intermodulation of the core at the tank and of the whole chain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/coil.spice
.include @ROOT@/design/tabwakelna.spice
.include @ROOT@/design/package.spice
.include @ROOT@/model/awake.inc

* Blocks, wired as the top level wires them
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}
Xcore lgo g src tank vcas lgon hg lpon vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadin lgo vdd vssrf lna_esd
Xpadout rfout vdd vss lna_esd
XDRA vdd vssrf vss diodevss_2kv
XDRB vss vssrf vss diodevdd_2kv
Xret vssrf 0 downbonds_rf

* Two tones from 50 ohm into a 50 ohm load
Vtone1 vsrc mid SIN(0 1m @F1@)
Vtone2 mid 0 SIN(0 1m @F2@)
Rs vsrc rfin 50
Rl rfout 0 50
.option klu

.control
set wr_singlescale
set wr_vecnames

* Settle, then run one window of whole beats, written on a 4 ps grid
let a = sqrt(8*50*1e-3*10^(@LEVEL@/10))
alter @vtone1[sin] = [ 0 $&a @F1@ ]
alter @vtone2[sin] = [ 0 $&a @F2@ ]
tran 4p @TSTOP@ @TSTART@ 4p
linearize v(tank) v(rfout)
wrdata core_two.dat v(tank) v(rfout)
.endc
.end
