* lpchange: a wake into low power, then the power mode changed both ways, transistors

* The sequencer's gate netlist wakes Xdut (benches/wakeup.inc) with lp_req high from the
* start, so that it wakes straight into low power. Once rdy is up, lp_req (launched 2 ns
* after a rising clock edge) falls, and six periods later it rises again. Two more copies
* are held awake from their operating points at low power (Xlp) and at high power (Xhp):
* their settled outputs are the final levels of each mode. One -40 dBm 2.44 GHz tone
* feeds all three. `python3 -m tabwakelna.lpchange` reads lpchange.dat and prints the
* wake's time from en and each change's from its request's clock edge, to the last entry
* into the new mode's level +-1 dB (the wake extractor's rules).
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n
.param t1={tck+tl} t2={30*tck+tl} t3={31*tck+tl}
.param tdown={6*tck+tl} tup={12*tck+tl}
* Awake from t1 to the end of the run at 18 periods, 562.5 ns (t2 and t3 lie beyond it)

.include benches/wakeup.inc
Vlpreq lp_req_s 0 PWL(0 {vdd} {tdown} {vdd} {tdown+100p} 0 {tup} 0 {tup+100p} {vdd})
Rlpreq lp_req_s lp_req 100

* The tone: -40 dBm available from 50 ohm (6.325 mV peak EMF), to every copy
Vtone src 0 SIN(0 6.3246m 2.44e9)

Rs src rfin 50
Xdut rfin rfout iref on pre 0 lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

* The held copies: awake, pre low, each with its own 100 uA reference (1 Mohm || 1 pF)
Von_h on_h_d 0 {vdd}
Ron_h on_h_d on_h 1k
Vpre_h pre_h_d 0 0
Rpre_h pre_h_d pre_h 1k
Vlp_h lp_h_d 0 {vdd}
Rlp_h lp_h_d lp_h 1k

Rs_hp src rfin_hp 50
Xhp rfin_hp rfout_hp iref_hp on_h pre_h 0 0 iok_hp vdd 0 vssrf_hp tabwakelna
Xret_hp vssrf_hp 0 downbonds_rf
Rl_hp rfout_hp 0 50
Iref_hp 0 iref_hp 100u
Rref_hp iref_hp 0 1meg
Cref_hp iref_hp 0 1p

Rs_lp src rfin_lp 50
Xlp rfin_lp rfout_lp iref_lp on_h pre_h 0 lp_h iok_lp vdd 0 vssrf_lp tabwakelna
Xret_lp vssrf_lp 0 downbonds_rf
Rl_lp rfout_lp 0 50
Iref_lp 0 iref_lp 100u
Rref_lp iref_lp 0 1meg
Cref_lp iref_lp 0 1p

.save v(vdd) v(clk) v(en) v(lp_req) v(src) v(rfout) v(rfout_lp) v(rfout_hp) v(pre) v(lp) v(rdy)

* Integrate as the wake bench does: trapezoidal rule, steps of 20 ps at most
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13
.control
tran 20p 562.5n 0 20p
set wr_singlescale
set wr_vecnames
wrdata lpchange.dat v(clk) v(en) v(lp_req) v(src) v(rfout) v(rfout_lp) v(rfout_hp)

* Print the sequencer's edges: the wake's fall of pre, each change of lp and the fall of
* pre after it (lp's first rise is at the release of reset, as lp follows lp_req in sleep)
let half = v(vdd)[0]/2
meas tran tpre_wake when v(pre)=$&half fall=1
meas tran tlp_hp when v(lp)=$&half fall=1
meas tran tpre_hp when v(pre)=$&half fall=2
meas tran tlp_lp when v(lp)=$&half rise=2
meas tran tpre_lp when v(pre)=$&half fall=3
.endc
.end
