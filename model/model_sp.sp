* model model_sp: S-parameters of the Verilog-A model, 2.3 to 2.6 GHz
.include @PARAMS@
N1 rfin rfout 0 tabwakelna_fit

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Sweep in 10 MHz steps, 2.44 GHz on the grid
sp lin 31 2.3e9 2.6e9
let Rbase = 50
wrs2p model.s2p
.endc
.end
