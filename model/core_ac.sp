* model core_ac: Zin, tank and input noise of the core with its coils, bias and buffer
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

* 50 ohm source and load, noiseless
Vs vsrc 0 dc 0 ac 1
Rs vsrc rfin 50 noisy=0
Rl rfout 0 50 noisy=0

* Test current into the tank, off in the first sweep
Itank vdd tank dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Print the core current
op
let i_core_ma = 1e3*i(l.xls.l1)
echo "i_core_ma = $&i_core_ma"

* Sweep the source: Zin from v(rfin), the tank against the input current
ac lin 31 2.3e9 2.6e9
wrdata core_src.dat v(rfin) v(tank) v(rfout)

* Sweep the test current with the source quiet: the tank impedance
alter @vs[acmag] = 0
alter @itank[acmag] = 1
ac lin 31 2.3e9 2.6e9
wrdata core_tank.dat v(tank)

* Input noise at 50 ohm and at 100 ohm
alter @vs[acmag] = 1
alter @itank[acmag] = 0
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
wrdata core_noise50.dat inoise_spectrum
alter rs 100
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
wrdata core_noise100.dat inoise_spectrum
.endc
.end
