* supply: power-down current and active power of tabwakelna
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n
.param t1={5*tck+tl} t2={18*tck+tl} t3={66*tck+tl}

* Sleep, wake, sleep, wake with the clock running; the sequencer is its gate netlist
* on kit cells, fed from vdd, so its leakage and its clock gate's clock load are in
* ipd_ua. The run ends at 82 periods, 2562.5 ns.

.include benches/wakeup.inc

Rs rfin 0 50
Xdut rfin rfout iref on pre vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

.save v(vdd) i(vdd)

* Integrate by the trapezoidal rule, with abstol 0.1 nA and chgtol 0.1 fC: in sleep
* the extracted core's `mid` floats on its wiring capacitance at pA currents
.option klu reltol=1e-3 method=trap abstol=1e-10 chgtol=1e-13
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
.endc
.end
