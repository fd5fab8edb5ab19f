* wakeup.inc: sources and sequencer of the sleep-wake-sleep-wake benches
* The deck sets tck and t1, t2, t3: enable rises at t1, falls at t2 and rises at t3,
* each 2 ns after a rising clock edge, with 100 ps edges through a source resistance.
.include benches/seq.inc
Vdd vdd 0 {vdd}
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 10n 0 10.1n {vdd})
Rrst rst_s rst_n 100
Ven en_s 0 PWL(0 0 {t1} 0 {t1+100p} {vdd} {t2} {vdd} {t2+100p} 0 {t3} 0 {t3+100p} {vdd})
Ren en_s en 100
Xseq clk rst_n en on pre rdy 0 lna_seq_drv

* The reference: 100 uA through 1 Mohm || 1 pF, on 5 ns after enable, off in sleep
Iref 0 iref PWL(0 0 {t1+5n} 0 {t1+7n} 100u {t2} 100u {t2+2n} 0 {t3+5n} 0 {t3+7n} 100u)
Rref iref 0 1meg
Cref iref 0 1p
