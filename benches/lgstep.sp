* lgstep: the gain step while awake, lg toggled down and up under a -40 dBm tone, transistors

* Three copies of the IP from their awake operating point, fed by one tone: Xdut has
* `lg` rise at 40 ns and fall at 100 ns; Xhg is held at high gain and Xlg at low gain.
* Each held copy's settled output is the final level of its mode, so a slow bias tail
* cannot pass for a settled output. `python3 -m tabwakelna.lgstep` reads lgstep.dat
* and prints the time from each `lg` edge to the last entry into the new mode's
* level +-1 dB (the wake extractor's rules).
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tup=40n tdown=100n tend=160n

Vdd vdd 0 {vdd}

* The tone: -40 dBm available from 50 ohm (6.325 mV peak EMF), to every copy
Vtone src 0 SIN(0 6.3246m 2.44e9)

* Controls through a kit buffer's 1 kohm, 100 ps edges: awake, pre low
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k
Vlg lg_d 0 PWL(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)
Rlg lg_d lg 1k
Vhi hi_d 0 {vdd}
Rhi hi_d hi 1k
Vlo lo_d 0 0
Rlo lo_d lo 1k

* Each copy has its own 100 uA reference (1 Mohm || 1 pF), vssrf return and 50 ohm load
Rs src rfin 50
Xdut rfin rfout iref on pre lg 0 iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 1p

Rs_hg src rfin_hg 50
Xhg rfin_hg rfout_hg iref_hg on pre lo 0 iok_hg vdd 0 vssrf_hg tabwakelna
Xret_hg vssrf_hg 0 downbonds_rf
Rl_hg rfout_hg 0 50
Iref_hg 0 iref_hg 100u
Rref_hg iref_hg 0 1meg
Cref_hg iref_hg 0 1p

Rs_lg src rfin_lg 50
Xlg rfin_lg rfout_lg iref_lg on pre hi 0 iok_lg vdd 0 vssrf_lg tabwakelna
Xret_lg vssrf_lg 0 downbonds_rf
Rl_lg rfout_lg 0 50
Iref_lg 0 iref_lg 100u
Rref_lg iref_lg 0 1meg
Cref_lg iref_lg 0 1p

.save v(lg) v(src) v(rfout) v(rfout_hg) v(rfout_lg)

* Integrate as the wake bench does: trapezoidal rule, steps of 20 ps at most
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13
.control
tran 20p 160n 0 20p
set wr_singlescale
set wr_vecnames
wrdata lgstep.dat v(lg) v(src) v(rfout) v(rfout_hg) v(rfout_lg)
.endc
.end
