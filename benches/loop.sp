* loop: loop gain of lna_ota around M5, awake IP
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice

* The IP's blocks wired as the top level wires them, with the loop broken at the
* output of lna_ota: Vz injects a voltage in series from the amplifier's side (oa)
* to the load's side (vsd), Iz a current into the amplifier's side. The loop stays
* closed at DC.
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}
Xcore lgo g src tank vcas lgon hg lpon vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr oa vpm pre vdd vss lna_ota
Vz vsd oa dc 0 ac 0
Iz 0 oa dc 0 ac 0
Xpd on pre 0 lp vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadin lgo vdd vssrf lna_esd
Xpadout rfout vdd vss lna_esd
XDRA vdd vssrf vss diodevss_2kv
XDRB vss vssrf vss diodevdd_2kv

* Supplies, 50 ohm ports, and the reference and controls as benches/awake.inc holds them
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf
Rs rfin 0 50
Rl rfout 0 50
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k

* Power mode: lp_mode=0 high power, 1 low power (the row's `at`)
.param lp_mode=0
Vlp lp_d 0 {lp_mode*vdd}
Rlp lp_d lp 1k

.control
set wr_singlescale
set wr_vecnames

* Break the loop twice, by a voltage and then by a current; python3 -m tabwakelna.loop
* takes the loop gain from the two files. While pre is high lna_ota rests and M5 is a
* diode, so the loop runs with pre low only.
op
alter @vz[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop_v.dat v(oa) v(vsd)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop_i.dat i(vz)
.endc
.end
