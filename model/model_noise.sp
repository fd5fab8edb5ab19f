* model model_noise: noise figure of the Verilog-A model at 2.44 GHz
.include @PARAMS@
N1 rfin rfout 0 tabwakelna_fit

* 50 ohm source and load, noiseless
Vs vsrc 0 dc 0 ac 1
Rs vsrc rfin 50 noisy=0
Rl rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
wrdata model_noise.dat inoise_spectrum
.endc
.end
