* pkg: S-parameters of tabwakelna in its package, 0.1 to 10 GHz
.include benches/awake.inc

* Scale the bond wires: all together, or one at a time
.param wscale=1 wvdd=1 wvss=1 wrf=1

* Package: a 2 mm vdd pin wire, two vss and four vssrf downbonds
Vdd vdd_pin 0 {vdd}
Xwvdd vdd_pin vdd bondwire l={2n*wscale*wvdd} r=0.2
Xwvss vss 0 downbonds_vss l={0.5n*wscale*wvss}
Xret vssrf 0 downbonds_rf l={0.5n*wscale*wrf}

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp.s2p
.endc
.end
