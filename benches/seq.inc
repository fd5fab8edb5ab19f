* seq.inc: the sequencer RTL in d_cosim, bridged to a bench
* Every XSPICE delay is set here, because XSPICE's default is 1 ns.

.subckt lna_seq_drv clk rst_n en on pre rdy vss

* The RTL's flops reset on the falling edge of rst_n, and Icarus sees no edge
* in a low level held from time 0: the count would stay unknown. So the RTL
* reads rst_n high for the first 1 ns, then the bench's level (the bridge
* draws no current, so the series source loads nothing).
vpor rst_i rst_n pwl(0 {vdd} 1n {vdd} 1.1n 0)

* Input bridges: threshold vdd/2, 10 ps (an input stage of a kit cell)
ain [%vd(clk vss) %vd(rst_i vss) %vd(en vss)] [dclk drst_n den] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* The RTL. Inputs and outputs in the module's port order:
* lna_seq(clk, rst_n, en, on, pre, rdy). delay: the logic's own delay,
* a few kit gates from en or the gated clock to an output. $ROOT is the
* project's root, put in by signoff, which links the file into each run
* folder (a path relative to the root is not found from there).
adut [dclk drst_n den] [don dpre drdy] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_seq.vvp"]
+ delay=100p

* Output bridges: 0 .. vdd, 100 ps edges, then 1 kohm to the port
aout [don dpre drdy] [%vd(on_d vss) %vd(pre_d vss) %vd(rdy_d vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
ron  on_d  on  1k
rpre pre_d pre 1k
rrdy rdy_d rdy 1k

.ends lna_seq_drv
