* awake.inc: tabwakelna held awake for the small-signal benches (sp, noise, p1db).
* `on` high and `pre` low through 1 kohm (a kit buffer's drive), the 100 uA
* reference through its 1 Mohm || 1 pF source impedance, supply from {vdd}.
* The bench adds the RF source at rfin and the load at rfout.
.include design/coil.spice
.include design/tabwakelna.spice
Xdut rfin rfout iref on pre vdd 0 tabwakelna
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k
