* wakelate: one wake with the reference current 40 ns late, -40 dBm 2.44 GHz tone, transistors

* The wake bench's circuit and rules with one wake: `en` is launched 2 ns after a rising
* clock edge, and the reference arrives tiref (40 ns) after it, ramped in 2 ns. The
* sequencer counts its precharge from the first clock edge at which the bias flags the
* reference (iok). A second copy (Xref) is held awake from its operating point as the
* final level. `python3 -m tabwakelna.wake --wakes 1` reads wake.dat.
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n
.param t1={2*tck+tl} t2={30*tck+tl} t3={31*tck+tl}
* Asleep from the operating point, awake from t1 to the end of the run at 10 periods,
* 312.5 ns (t2 and t3 lie beyond it)

.include benches/wakeup.inc
.param tiref=40n

* High power requested
Vlpreq lp_req 0 0

* The tone: -40 dBm available from 50 ohm (6.325 mV peak EMF), to both copies
Vtone src 0 SIN(0 6.3246m 2.44e9)
Rs src rfin 50
Rs_ref src rfin_ref 50

Xdut rfin rfout iref on pre 0 lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

* The reference copy: awake from its operating point
Xref rfin_ref rfout_ref iref_ref on_ref pre_ref 0 0 iok_ref vdd 0 vssrf_ref tabwakelna
Xret_ref vssrf_ref 0 downbonds_rf
Rl_ref rfout_ref 0 50
Iref_ref 0 iref_ref 100u
Rref_ref iref_ref 0 1meg
Cref_ref iref_ref 0 1p
Von_ref on_ref_d 0 {vdd}
Ron_ref on_ref_d on_ref 1k
Vpre_ref pre_ref_d 0 0
Rpre_ref pre_ref_d pre_ref 1k

.save v(vdd) v(en) v(src) v(rfout) v(rfout_ref) v(pre) v(iok)

* Integrate as the wake bench does (benches/wake.sp)
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13
.control
tran 20p 312.5n 0 20p
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(src) v(rfout) v(rfout_ref)

* Print when iok rises and pre falls, after en
let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1
meas tran tiok when v(iok)=$&half rise=1
meas tran tpre when v(pre)=$&half fall=1
let iok_ns = (tiok-ten)*1e9
let pre_ns = (tpre-ten)*1e9
echo "iok_ns = $&iok_ns"
echo "pre_ns = $&pre_ns"
.endc
.end
