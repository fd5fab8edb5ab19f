* supply: power-down current and active power of tabwakelna
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n
.param t1={5*tck+tl} t2={18*tck+tl} t3={66*tck+tl}

* Sleep, wake, sleep, wake with the clock running; the sequencer is its gate netlist
* on kit cells, fed from vdd, so its leakage and its clock gate's clock load are in
* ipd_ua. The run ends at 82 periods, 2562.5 ns. The deck also prints q_sleep_pc, the
* charge that one sleep entry draws above the settled sleep current.

.include benches/wakeup.inc

* Power mode requested through the whole run: high (lp_mode 0) or low (lp_mode 1)
.param lp_mode=0
Vlpreq lp_req_s 0 {lp_mode*vdd}
Rlpreq lp_req_s lp_req 100

Rs rfin 0 50
Xdut rfin rfout iref on pre lg lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

* Gain pin held through the whole run: low (lg_mode 0), or high (lg_mode 1) for ipd_lg
.param lg_mode=0
Vlg lg_d 0 {lg_mode*vdd}
Rlg lg_d lg 1k

.save v(vdd) v(en) i(vdd)

* Integrate by the trapezoidal rule, with abstol 1 nA and chgtol 0.1 fC: in sleep
* the extracted core's `mid` floats on its wiring capacitance at pA currents. trtol 20
* with abstol 1 nA keeps the truncation estimate above round-off at the sources'
* corners, where abstol 0.1 nA stopped some corners on 'timestep too small' (the
* wake bench keeps the default trtol).
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13 trtol=20
.control
tran 50p 2562.5n 0 200p
* Average over whole clock periods: the sleep after the first wake from its 16th
* period on (the wake's charge gone), and 8 periods late in the second wake
meas tran ipd_a avg i(vdd) from=1.0625e-6 to=2.0625e-6
meas tran iact_a avg i(vdd) from=2.3125e-6 to=2.5625e-6
let ipd = -1e6*ipd_a
let pact = -1e3*iact_a*v(vdd)[0]
echo "ipd_ua = $&ipd"
echo "p_active_mw = $&pact"

* Charge of one sleep entry: the supply charge above the settled sleep level, from the
* fall of en to the start of the settled window (its 16th period)
let half = v(vdd)[0]/2
meas tran ten_off when v(en)=$&half fall=1
meas tran qent_a integ i(vdd) from=$&ten_off to=1.0625e-6
let qsleep = 1e12*(-qent_a + ipd_a*(1.0625e-6 - ten_off))
echo "q_sleep_pc = $&qsleep"

* Sleep current early in the sleep: the two whole periods from 60 ns after the fall of en,
* to show that the entry has settled by then
meas tran iearly_a avg i(vdd) from=625n to=687.5n
let iearly = -1e6*iearly_a
echo "ipd_early_ua = $&iearly"
.endc
.end
