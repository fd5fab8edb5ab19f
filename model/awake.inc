* model awake: reference, controls and supplies of the block decks

* The reference and controls as benches/awake.inc holds them
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k
Vdd vdd 0 {vdd}
* The vssrf downbonds are part of Ls, in the decks that hold the core
Vss vss 0 0
