* Unilateral transconductance amplifier between 50 ohm ports

* Known answer: S21 = 2 gm (50 || 50) = 2.5 (7.96 dB) and S12 = 0, so that a swap of
* S21 and S12 between ngspice and the figures shows.
.param gm = 0.1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 50
G1 0 p2 p1 0 {gm}
R2 p2 0 50
.control
set num_threads=1
sp lin 991 0.1g 10g
let Rbase = 50
wrs2p sp.s2p
.endc
.end
