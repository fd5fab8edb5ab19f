* noise: noise figure of tabwakelna at 2.44 GHz, from .noise
* The 50 ohm source resistor and the 50 ohm load are noiseless (noisy=0), so
* F = 1 + inoise^2 / (4 k 290 K 50 ohm) is referred to 290 K at every corner
* (design review R2). The IP is awake (benches/awake.inc). ngspice writes
* noise.dat; `python3 -m tabwakelna.noise` prints nf_db. The per-device output
* noise (ptsprsum = 1) goes to noise_parts.txt, from which
* `python3 -m tabwakelna.noise_parts` prints each group's share of the noise
* power and M1's gate-resistance share (R5, R10).
.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Rl rfout 0 50 noisy=0
.control
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
print all > noise_parts.txt
.endc
.end
