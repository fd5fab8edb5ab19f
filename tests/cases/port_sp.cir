* Two terminated ports

* Each port ends in its own resistor (50 ohm matched, 1 uohm shorted)
.param rterm = 50
.param rterm2 = 50
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 {rterm}
R2 p2 0 {rterm2}
.control
set num_threads=1
sp lin 991 0.1g 10g
let Rbase = 50
wrs2p sp.s2p
.endc
.end
