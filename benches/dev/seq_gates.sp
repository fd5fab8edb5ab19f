* seq_gates: the sequencer's gate netlist through a wake, two mode changes and a low-power wake, tt
.include build/flow/lna_seq.spice
.param vdd=1.2
.param tck=31.25n tl=2n
* Rising clock edges at k*tck. en and lp_req are launched tl after an edge; iok moves
* between edges. The RTL's times are the edges listed beside each figure.

* Sources through 100 ohm with 100 ps edges, as in the wake benches
Vdd vdd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 55n 0 55.1n {vdd})
Rrst rst_s rst_n 100

* en: a wake from edge 4 to edge 28, a low-power wake from edge 32
Ven en_s 0 PWL(0 0 {4*tck+tl} 0 {4*tck+tl+100p} {vdd} {28*tck+tl} {vdd} {28*tck+tl+100p} 0
+ {32*tck+tl} 0 {32*tck+tl+100p} {vdd})
Ren en_s en 100

* lp_req: up after rdy (edge 12), down after the next rdy (edge 20), up in sleep (edge 30)
Vlp lp_s 0 PWL(0 0 {12*tck+tl} 0 {12*tck+tl+100p} {vdd} {20*tck+tl} {vdd} {20*tck+tl+100p} 0
+ {30*tck+tl} 0 {30*tck+tl+100p} {vdd})
Rlp lp_s lp_req 100

* iok: a pulse before the first gated edge (edge 5) that no edge takes, then up 35 ns
* after en, between edge 5 and the falling gated edge after it (taken there), down from
* 240 ns while latched, through the change at edge 13; up 40 ns after the second
* wake's en, between edge 33 and the falling gated edge after it
Viok iok_s 0 PWL(0 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 {4*tck+tl+35n} 0 {4*tck+tl+35.1n} {vdd}
+ 240n {vdd} 240.1n 0 {32*tck+tl+40n} 0 {32*tck+tl+40.1n} {vdd})
Riok iok_s iok 100

* The sequencer and the loads of flow/constraint.sdc
Xseq clk rst_n en lp_req iok on pre lp rdy vdd 0 lna_seq
Con on 0 350f
Cpre pre 0 20f
Clp lp 0 50f
Crdy rdy 0 20f

.option method=gear reltol=1e-4
.save v(clk) v(en) v(lp_req) v(iok) v(on) v(pre) v(lp) v(rdy) v(xseq.gclk)

.control
set num_threads=1
tran 20p 1200n

* Initialise each figure, so that a crossing not found reads -1
let pre_fall_1 = -1
let pre_fall_2 = -1
let pre_fall_3 = -1
let pre_fall_4 = -1
let rdy_rise_1 = -1
let rdy_rise_2 = -1
let rdy_rise_3 = -1
let rdy_rise_4 = -1
let lp_rise_1 = -1
let lp_fall_1 = -1
let lp_rise_2 = -1
let lp_at_wake = -1
let gclk_max_rdy = -1
let gclk_max_sleep = -1
let gclk_max_lp_rdy = -1

* Find the crossings at half the supply
meas tran pre_fall_1 when v(pre)=0.6 fall=1
meas tran pre_fall_2 when v(pre)=0.6 fall=2
meas tran pre_fall_3 when v(pre)=0.6 fall=3
meas tran pre_fall_4 when v(pre)=0.6 fall=4
meas tran rdy_rise_1 when v(rdy)=0.6 rise=1
meas tran rdy_rise_2 when v(rdy)=0.6 rise=2
meas tran rdy_rise_3 when v(rdy)=0.6 rise=3
meas tran rdy_rise_4 when v(rdy)=0.6 rise=4
meas tran lp_rise_1 when v(lp)=0.6 rise=1
meas tran lp_fall_1 when v(lp)=0.6 fall=1
meas tran lp_rise_2 when v(lp)=0.6 rise=2
meas tran lp_at_wake find v(lp) when v(on)=0.6 rise=2

* Check the gated clock idle after rdy, through the sleep and after the last rdy
meas tran gclk_max_rdy max v(xseq.gclk) from=300n to=400n
meas tran gclk_max_sleep max v(xseq.gclk) from=880n to=1000n
meas tran gclk_max_lp_rdy max v(xseq.gclk) from=1145n to=1200n

* Print each time in ns beside the RTL's
let pre_fall_1_ns = pre_fall_1*1e9
let pre_fall_2_ns = pre_fall_2*1e9
let pre_fall_3_ns = pre_fall_3*1e9
let pre_fall_4_ns = pre_fall_4*1e9
let rdy_rise_1_ns = rdy_rise_1*1e9
let rdy_rise_2_ns = rdy_rise_2*1e9
let rdy_rise_3_ns = rdy_rise_3*1e9
let rdy_rise_4_ns = rdy_rise_4*1e9
let lp_rise_1_ns = lp_rise_1*1e9
let lp_fall_1_ns = lp_fall_1*1e9
let lp_rise_2_ns = lp_rise_2*1e9
echo "pre_fall_1_ns = $&pre_fall_1_ns (RTL: edge 6, 187.5 ns)"
echo "pre_fall_2_ns = $&pre_fall_2_ns (RTL: edge 15, 468.75 ns)"
echo "pre_fall_3_ns = $&pre_fall_3_ns (RTL: edge 23, 718.75 ns)"
echo "pre_fall_4_ns = $&pre_fall_4_ns (RTL: edge 34, 1062.5 ns)"
echo "rdy_rise_1_ns = $&rdy_rise_1_ns (RTL: edge 8, 250 ns)"
echo "rdy_rise_2_ns = $&rdy_rise_2_ns (RTL: edge 17, 531.25 ns)"
echo "rdy_rise_3_ns = $&rdy_rise_3_ns (RTL: edge 25, 781.25 ns)"
echo "rdy_rise_4_ns = $&rdy_rise_4_ns (RTL: edge 36, 1125 ns)"
echo "lp_rise_1_ns = $&lp_rise_1_ns (RTL: edge 13, 406.25 ns)"
echo "lp_fall_1_ns = $&lp_fall_1_ns (RTL: edge 21, 656.25 ns)"
echo "lp_rise_2_ns = $&lp_rise_2_ns (RTL: in sleep, lp_req rises at 939.5 ns)"
echo "lp_at_wake_v = $&lp_at_wake (RTL: high as on rises at 1002 ns)"
echo "gclk_max_rdy_v = $&gclk_max_rdy (RTL: idle from 300 to 400 ns)"
echo "gclk_max_sleep_v = $&gclk_max_sleep (RTL: idle from 880 to 1000 ns)"
echo "gclk_max_lp_rdy_v = $&gclk_max_lp_rdy (RTL: idle from 1145 to 1200 ns)"
.endc
.end
