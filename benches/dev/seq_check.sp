* seq_check: the sequencer through its d_cosim drive, sleep-wake-sleep-wake
* Wake 1 from reset, 2 cycles asleep, an en pulse of 1 cycle (shorter than
* pre), 2 cycles asleep, wake 2. en is launched tl after a rising clk edge
* (50 % points). One launch delay a run (a VVP simulation runs once in an
* ngspice process): tl = 0.5 ns by default; both with
*   signoff sim CONFIG BENCH --corner tt --at tl=0.5n,5n
* Prints pre1_ns, pre2_ns (pre widths), rdy1_ns, rdy2_ns (en rise to rdy
* rise), short_pre_ns and short_rdy_v (pre width and highest rdy during the
* short pulse), off_ns (en fall to the later of on and rdy low, wake 1).
* Needs `make rtl` (build/rtl/lna_seq.vvp); signoff gives vdd and $ROOT.

.param tper=31.25n   $ 32 MHz
.param tc0=10n       $ clk edge k at tc0 + k*tper (50 % point)
.param tl=0.5n       $ en launch delay after the edge (50 % points)
.param tr=100p       $ edges of the bench's sources

.include benches/seq.inc

* Sources: the radio controller's clock and en; reset released before edge 0,
* with no clk edge while it is low (the count must not need one to clear)
vclk clk 0 pulse(0 {vdd} {tc0-tr/2} {tr} {tr} {tper/2-tr} {tper})
vrst rst_n 0 pwl(0 0 5n 0 {5n+tr} {vdd})
* en: wake 1 edges 3-9, short pulse 11-12, wake 2 14-20
.param e0={tc0+tl-tr/2}
ven en 0 pwl(0 0
+ {e0+3*tper} 0  {e0+3*tper+tr} {vdd}  {e0+9*tper} {vdd}  {e0+9*tper+tr} 0
+ {e0+11*tper} 0 {e0+11*tper+tr} {vdd} {e0+12*tper} {vdd} {e0+12*tper+tr} 0
+ {e0+14*tper} 0 {e0+14*tper+tr} {vdd} {e0+20*tper} {vdd} {e0+20*tper+tr} 0)

xseq clk rst_n en on pre rdy 0 lna_seq_drv

* Loads: on and pre each reach several driver gates in lna_pdwake; rdy one logic input
con  on  0 100f
cpre pre 0 100f
crdy rdy 0 5f

.options method=gear reltol=1e-4
.save v(en) v(on) v(pre) v(rdy)
.tran 0.1n {tc0+23*tper}

* Windows open at the edge that launches each en rise (3, 11, 14) or fall (9)
.meas tran pre1 trig v(pre) val={vdd/2} rise=1 td={tc0+3*tper} targ v(pre) val={vdd/2} fall=1 td={tc0+3*tper}
.meas tran rdy1 trig v(en) val={vdd/2} rise=1 td={tc0+3*tper} targ v(rdy) val={vdd/2} rise=1 td={tc0+3*tper}
.meas tran pre2 trig v(pre) val={vdd/2} rise=1 td={tc0+14*tper} targ v(pre) val={vdd/2} fall=1 td={tc0+14*tper}
.meas tran rdy2 trig v(en) val={vdd/2} rise=1 td={tc0+14*tper} targ v(rdy) val={vdd/2} rise=1 td={tc0+14*tper}
.meas tran shpre trig v(pre) val={vdd/2} rise=1 td={tc0+11*tper} targ v(pre) val={vdd/2} fall=1 td={tc0+11*tper}
.meas tran short_rdy_v max v(rdy) from={tc0+11*tper} to={tc0+14*tper}
.meas tran offrdy trig v(en) val={vdd/2} fall=1 td={tc0+9*tper} targ v(rdy) val={vdd/2} fall=1 td={tc0+9*tper}
.meas tran offon trig v(en) val={vdd/2} fall=1 td={tc0+9*tper} targ v(on) val={vdd/2} fall=1 td={tc0+9*tper}
.meas tran launch_ns param='tl*1e9'
.meas tran pre1_ns param='pre1*1e9'
.meas tran pre2_ns param='pre2*1e9'
.meas tran rdy1_ns param='rdy1*1e9'
.meas tran rdy2_ns param='rdy2*1e9'
.meas tran short_pre_ns param='shpre*1e9'
.meas tran off_ns param='max(offrdy,offon)*1e9'

.end
