* Matched 50 ohm resistive pad

* Known answer: S21 = -loss_db, S11 = S22 = 0, K = (1 + |S21|^4) / (2 |S21|^2)
.param loss_db = 6
* voltage ratio of the pad
.param kv = {10**(loss_db/20)}
* shunt arms and series arm of a 50 ohm pi pad
.param rsh = {50*(kv+1)/(kv-1)}
.param rse = {50*(kv*kv-1)/(2*kv)}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 {rsh}
R2 p1 p2 {rse}
R3 p2 0 {rsh}
.control
set num_threads=1
* 10 MHz steps: 2.40, 2.41 ... 2.48 GHz in the band, 2.44 GHz on the grid
sp lin 991 0.1g 10g
* wrs2p takes the reference resistance from a vector named Rbase
let Rbase = 50
wrs2p sp.s2p
.endc
.end
