* cold_start: tabwakelna woken after its supply ramps from 0 V, transistors
.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice
.param tck=31.25n tl=2n tramp=200n trst=250n
.param t1={10*tck+tl} t2={18*tck+tl} t3={21*tck+tl}
* The run ends at 29 periods, 906.25 ns.

* Ramp the supply with the clock running. clk and en swing to the ramping rail (the
* radio controller shares it), through 100 ohm with 100 ps edges; rst_n is held low
* until after the ramp.
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vclku clk_u 0 PULSE(0 1 0 100p 100p {tck/2-100p} {tck})
Bclk clk_s 0 V = v(vdd)*v(clk_u)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst+100p} {vdd})
Rrst rst_s rst_n 100
Venu en_u 0 PWL(0 0 {t1} 0 {t1+100p} 1 {t2} 1 {t2+100p} 0 {t3} 0 {t3+100p} 1)
Ben en_s 0 V = v(vdd)*v(en_u)
Ren en_s en 100

* The sequencer's gate netlist on the ramping vdd, high power requested
Xseq clk rst_n en 0 iok on pre lp rdy vdd 0 lna_seq

* The reference current: on 5 ns after enable, off in sleep
Iref 0 iref PWL(0 0 {t1+5n} 0 {t1+7n} 100u {t2} 100u {t2+2n} 0 {t3+5n} 0 {t3+7n} 100u)
Rref iref 0 1meg
Cref iref 0 1p

* The tone: -40 dBm available from 50 ohm, to both copies
Vtone src 0 SIN(0 6.3246m 2.44e9)
Rs src rfin 50
Rs_ref src rfin_ref 50

Xdut rfin rfout iref on pre 0 lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf
Rl rfout 0 50

* The reference copy: awake from its operating point on a steady supply, as the
* settled level for the wake extractor (python3 -m tabwakelna.wake wake.dat)
Vdd_ref vdd_ref 0 {vdd}
Xref rfin_ref rfout_ref iref_ref on_ref pre_ref 0 0 iok_ref vdd_ref 0 vssrf_ref tabwakelna
Xret_ref vssrf_ref 0 downbonds_rf
Rl_ref rfout_ref 0 50
Iref_ref 0 iref_ref 100u
Rref_ref iref_ref 0 1meg
Cref_ref iref_ref 0 1p
Von_ref on_ref 0 {vdd}
Vpre_ref pre_ref 0 0

.save v(vdd) v(clk) v(rst_n) v(en) v(src) v(rfout) v(rfout_ref) v(on) v(pre) v(rdy) v(lp)
+ v(iok) v(xseq.cnt_q_0_) v(xseq.cnt_q_1_) v(xseq.cnt_q_2_) v(xseq.iok_q) v(xseq.iok_fall_q)
+ v(xseq.changed_q) v(xseq.gclk) i(vdd)

* Integrate as the wake bench does (trapezoidal, 20 ps at most)
.option klu reltol=1e-3 method=trap abstol=1e-9 chgtol=1e-13
.control
tran 20p 906.25n 0 20p
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(src) v(rfout) v(rfout_ref)

* Outputs during the ramp and the reset: none may rise
meas tran on_ramp_v max v(on) from=0 to=250n
meas tran pre_ramp_v max v(pre) from=0 to=250n
meas tran rdy_ramp_v max v(rdy) from=0 to=250n
meas tran lp_ramp_v max v(lp) from=0 to=250n
meas tran gclk_ramp_v max v(xseq.gclk) from=0 to=250n

* Count bits and flags just before the reset's release (share of vdd: 0 or 1, else unknown)
meas tran q0_rst find v(xseq.cnt_q_0_) at=249n
meas tran q1_rst find v(xseq.cnt_q_1_) at=249n
meas tran q2_rst find v(xseq.cnt_q_2_) at=249n
meas tran f0_rst find v(xseq.iok_q) at=249n
meas tran f1_rst find v(xseq.iok_fall_q) at=249n
meas tran f2_rst find v(xseq.changed_q) at=249n
meas tran vdd_rst find v(vdd) at=249n
let q0 = q0_rst/vdd_rst
let q1 = q1_rst/vdd_rst
let q2 = q2_rst/vdd_rst
let f0 = f0_rst/vdd_rst
let f1 = f1_rst/vdd_rst
let f2 = f2_rst/vdd_rst
echo "count_at_release = $&q0 $&q1 $&q2"
echo "flags_at_release = $&f0 $&f1 $&f2"

* Sequencer outputs in each wake
let half = 0.6
meas tran ten1 when v(en)=$&half rise=1
meas tran ten2 when v(en)=$&half rise=2
meas tran ton1 when v(on)=$&half rise=1
meas tran tpre1 when v(pre)=$&half fall=1
meas tran tpre2 when v(pre)=$&half fall=2
meas tran trdy1 when v(rdy)=$&half rise=1
meas tran trdy2 when v(rdy)=$&half rise=2
meas tran tiok1 when v(iok)=$&half rise=1
let on1 = (ton1-ten1)*1e9
let pre1 = (tpre1-ten1)*1e9
let pre2 = (tpre2-ten2)*1e9
let rdy1 = (trdy1-ten1)*1e9
let rdy2 = (trdy2-ten2)*1e9
let iok1 = (tiok1-ten1)*1e9
echo "on1_ns = $&on1"
echo "pre1_ns = $&pre1"
echo "pre2_ns = $&pre2"
echo "rdy1_ns = $&rdy1"
echo "rdy2_ns = $&rdy2"
echo "iok1_ns = $&iok1"

* Supply current asleep after the reset, over the two periods before wake 1
meas tran isleep_a avg i(vdd) from=250n to=312.5n
let isleep = -1e6*isleep_a
echo "isleep_ua = $&isleep"
.endc
.end
