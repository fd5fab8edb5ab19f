* Matched pad between noiseless ports

* Known answer: the pad's resistors are noisy at .temp, so its noise factor against a
* 290 K source is F = 1 + (L - 1) * T / 290 K, with L = 10^(loss_db/10).
.param loss_db = 6
.temp 27
.param kv = {10**(loss_db/20)}
.param rsh = {50*(kv+1)/(kv-1)}
.param rse = {50*(kv*kv-1)/(2*kv)}
vsrc s 0 dc 0 ac 1
rs s in 50 noisy=0
R1 in 0 {rsh}
R2 in out {rse}
R3 out 0 {rsh}
rl out 0 50 noisy=0
.noise v(out) vsrc lin 1 2.44g 2.44g
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
