* wakeup.inc: sources and sequencer of the sleep-wake-sleep-wake benches

* The deck sets tck and t1, t2, t3: enable rises at t1, falls at t2 and rises at t3,
* each 2 ns after a rising clock edge, with 100 ps edges through a source resistance.
* The deck also drives lp_req, the power-mode request.
Vdd vdd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 10n 0 10.1n {vdd})
Rrst rst_s rst_n 100
Ven en_s 0 PWL(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd})
Ren en_s en 100

* The sequencer: the flow's gate netlist on kit cells (lna_seq, make flow), fed from the
* IP's vdd so that its leakage is in the supply current. Its cells drive `on`, `pre` and
* `lp`, and it takes the IP's reference flag `iok`.
* rst_n is low at the operating point, so the counter starts cleared and the clock
* gate shut; the first clk edge then reaches no flop.
Xseq clk rst_n en lp_req iok on pre lp rdy vdd 0 lna_seq

* The reference: 100 uA through 1 Mohm || 1 pF, on tiref after enable (5 ns; the
* datasheet's curve sweeps it), off in sleep
.param tiref=5n
Iref 0 iref PWL(0 0 {t1+tiref} 0 {t1+tiref+2n} 100u {t2} 100u {t2+2n} 0 {t3+tiref} 0 {t3+tiref+2n} 100u)
Rref iref 0 1meg
Cref iref 0 1p
