* awake.inc: tabwakelna held awake for the small-signal benches

* The bench supplies vdd, vss and the vssrf return, the RF source and the load.
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
Xdut rfin rfout iref on pre lg lp iok vdd vss vssrf tabwakelna

* Reference: 100 uA through its 1 Mohm || 1 pF source
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p

* Controls: awake, through a kit buffer's 1 kohm
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k

* Gain mode: lg_mode=0 high gain, 1 low gain (alterparam in the decks)
.param lg_mode=0
Vlg lg_d 0 {lg_mode*vdd}
Rlg lg_d lg 1k

* Power mode: lp_mode=0 high power, 1 low power (alterparam in the decks)
.param lp_mode=0
Vlp lp_d 0 {lp_mode*vdd}
Rlp lp_d lp 1k
