* noise: noise figure of tabwakelna at 2.44 GHz
.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf

* Source and load noiseless: F = 1 + inoise^2 / (4 k 290 K 50 ohm) at every corner,
* since a resistor's own temp parameter does not make its noise 290 K in ngspice
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Rl rfout 0 50 noisy=0

.control
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum

* Write each device's output noise for the contributor breakdown
print all > noise_parts.txt

* Sweep 2.0 to 2.9 GHz for the datasheet NF curve (its spectrum is plot noise2:
* the single point above left only noise1)
noise v(rfout) Vs lin 46 2.0e9 2.9e9 1
setplot noise2
wrdata noise_sweep.dat inoise_spectrum onoise_spectrum

* The low-gain mode at 2.44 GHz (noise_lg.dat)
alterparam lg_mode=1
reset
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
setplot noise4
wrdata noise_lg.dat inoise_spectrum onoise_spectrum

* The low-power mode at 2.44 GHz (noise_lp.dat)
alterparam lg_mode=0
alterparam lp_mode=1
reset
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
setplot noise5
wrdata noise_lp.dat inoise_spectrum onoise_spectrum
.endc
.end
