* wake: tabwakelna woken by its sequencer, -40 dBm 2.44 GHz tone, transistors

* Sleep, wake, sleep, wake, so that the second wake shows the count cleared: `en`
* is launched 2 ns after a rising edge of the 32 MHz clock; the sequencer's gate
* netlist on kit cells (lna_seq, make flow) drives `on` and `pre` from the IP's
* vdd (benches/wakeup.inc). The reference current arrives 5 ns after each enable
* edge, ramped in 2 ns, and goes off in sleep.
* A second copy of the IP (Xref) in the same run is held awake from its operating
* point (`on` high, `pre` low, reference on): its settled output is the final
* level that both wakes are measured against, so a slow bias tail cannot pass for
* a settled output. `python3 -m tabwakelna.wake` reads wake.dat and prints
* wake_ns (the worse wake), gain_db and final_diff_db. The deck prints the bias
* errors against the awake copy at each fall of `pre`, and the output's peak after
* each edge of `en` beside the tone's settled peak.
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n
.param t1={2*tck+tl} t2={10*tck+tl} t3={13*tck+tl}
* Asleep from the operating point, awake 8 periods, asleep 3, awake 8: the run
* ends at 21 periods, 656.25 ns.

.include benches/wakeup.inc

* Power mode requested through the whole run: high (lp_mode 0) or low (lp_mode 1)
.param lp_mode=0
Vlpreq lp_req_s 0 {lp_mode*vdd}
Rlpreq lp_req_s lp_req 100

* The tone: -40 dBm available from 50 ohm (6.325 mV peak EMF), to both copies
Vtone src 0 SIN(0 6.3246m 2.44e9)
Rs src rfin 50
Rs_ref src rfin_ref 50

Xdut rfin rfout iref on pre 0 lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

* The reference copy: awake from its operating point
Xref rfin_ref rfout_ref iref_ref on_ref pre_ref 0 lp_ref iok_ref vdd 0 vssrf_ref tabwakelna
Xret_ref vssrf_ref 0 downbonds_rf
Rl_ref rfout_ref 0 50
Iref_ref 0 iref_ref 100u
Rref_ref iref_ref 0 1meg
Cref_ref iref_ref 0 1p
Von_ref on_ref_d 0 {vdd}
Ron_ref on_ref_d on_ref 1k
Vpre_ref pre_ref_d 0 0
Rpre_ref pre_ref_d pre_ref 1k
Vlp_ref lp_ref_d 0 {lp_mode*vdd}
Rlp_ref lp_ref_d lp_ref 1k

.save v(vdd) v(en) v(src) v(rfout) v(rfout_ref) v(pre) v(on)
+ v(xdut.g) v(xdut.vbs) v(xdut.vcas)
+ v(xref.g) v(xref.vbs) v(xref.vcas)

* Integrate by the trapezoidal rule at steps of 20 ps at most. Gear at 15 ps (27
* steps a cycle) damps and detunes the input network and tank, and read the tone
* 0.3 to 0.7 dB below S21. Trap only warps the frequency (0.2 % at 10 ps) and
* reads 0.01 to 0.03 dB low (benches/dev/tran_gain.sp); at 20 ps the tone read
* 0.03 dB lower again and the wake times moved by 0.05 ns or less (tt and ss_hot),
* at two thirds of the run time. The wake times and final_diff_db compare with the
* awake copy of the same run.
* Loosen abstol to 1 nA and chgtol to 0.1 fC: in sleep the extracted core's `mid`
* floats on its wiring capacitance at pA currents, and the default tolerances took
* the cold corners past 20 minutes. The sleep current is 0.3 uA or more.
* At a source's corner (a clock, enable or reference edge) the step restarts at first
* order, and with abstol 0.1 nA the truncation estimate of pA capacitor currents, which
* are round-off there, cut the step to 1e-22 s ('timestep too small') at some corners;
* abstol 1 nA keeps it. Keep trtol at its default here: with trtol 20 (the supply
* bench's) this deck stopped at a clock edge at ff with wcs passives. The step stays at
* 20 ps or less.
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13
.control
tran 20p 656.25n 0 20p
let tfinal = 656.25n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(src) v(rfout) v(rfout_ref)
* Bias errors against the awake copy at each fall of pre (mV)
let half = v(vdd)[0]/2
meas tran ten1 when v(en)=$&half rise=1
meas tran ten2 when v(en)=$&half rise=2
meas tran tsleep when v(en)=$&half fall=1
meas tran tpre1 when v(pre)=$&half fall=1
meas tran tpre2 when v(pre)=$&half fall=2
let eg = 1e3*(v(xdut.g)-v(xref.g))
let eb = 1e3*(v(xdut.vbs)-v(xref.vbs))
let ec = 1e3*(v(xdut.vcas)-v(xref.vcas))
meas tran g_err1_mv find eg at=tpre1
meas tran vbs_err1_mv find eb at=tpre1
meas tran vcas_err1_mv find ec at=tpre1
meas tran g_err2_mv find eg at=tpre2
meas tran vbs_err2_mv find eb at=tpre2
meas tran vcas_err2_mv find ec at=tpre2
let pre1 = (tpre1-ten1)*1e9
let pre2 = (tpre2-ten2)*1e9
echo "pre1_ns = $&pre1"
echo "pre2_ns = $&pre2"

* Output peaks within 30 ns after each edge of en, tone included, and the awake copy's
* settled tone over the run's last 20 ns (mV)
let prf = 1e3*abs(v(rfout))
let pref = 1e3*abs(v(rfout_ref))
let tw1 = ten1 + 30n
let tw2 = ten2 + 30n
let tws = tsleep + 30n
let tlate = tfinal - 20n
meas tran pk_wake1 max prf from=$&ten1 to=$&tw1
meas tran pk_wake2 max prf from=$&ten2 to=$&tw2
meas tran pk_sleep max prf from=$&tsleep to=$&tws
meas tran pk_tone max pref from=$&tlate to=$&tfinal
let gw = pk_wake1
if pk_wake2 > gw
  let gw = pk_wake2
end
echo "glitch_wake_mv = $&gw"
echo "glitch_sleep_mv = $&pk_sleep"
echo "tone_peak_mv = $&pk_tone"
.endc
.end
