* pkg: S-parameters of tabwakelna in its package, 0.1 to 10 GHz
.include benches/awake.inc

* Scale the bond wires: all together, or one at a time
.param wscale=1 wvdd=1 wvss=1 wrf=1 wio=1

* Package: a 2 mm vdd pin wire, two vss and four vssrf downbonds
Vdd vdd_pin 0 {vdd}
Xwvdd vdd_pin vdd bondwire l={2n*wscale*wvdd} r=0.2
Xwvss vss 0 downbonds_vss l={0.5n*wscale*wvss}
Xret vssrf 0 downbonds_rf l={0.5n*wscale*wrf}

* RF pin wires, 1 mm each
* The rfin wire is in series with Lg, the outside part between the board and the lgo pad;
* nothing shunts between them, so the wire is placed on the port side of rfin.
.param lwire_io={1n*wscale*wio}
Xwin rfin_pin rfin bondwire l={lwire_io} r=0.1
Xwout rfout rfout_pin bondwire l={lwire_io} r=0.1

* Board coil: lg_coil less the rfin wire. lg_coil is the whole series inductance from the
* source to the lgo pad that the input match was sized for, so the board carries the rest.
.csparam lg_board={lg_coil-lwire_io}

* 50 ohm ports. Their returns are the bench ground, or with lret > 0 one board return
* shared by both ports (the source's and the load's grounds joined)
.param lret=0
.if (lret > 0)
Lret rfret 0 {lret}
.else
Vret rfret 0 0
.endif
V1 rfin_pin rfret dc 0 ac 1 portnum 1 z0 50
V2 rfout_pin rfret dc 0 ac 0 portnum 2 z0 50

.control
alterparam lg_coil = $&lg_board
reset
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp.s2p

* The low-gain mode (sp_lg.s2p)
alterparam lg_mode=1
reset
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_lg.s2p

* The low-power mode (sp_lp.s2p)
alterparam lg_mode=0
alterparam lp_mode=1
reset
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_lp.s2p
.endc
.end
