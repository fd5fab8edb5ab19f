* model whole: S21 and noise figure of the whole circuit at 2.44 GHz, transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf

* 50 ohm source and load, noiseless: with Vs at 1 V, S21 = 2 v(rfout)
Vs vsrc 0 dc 0 ac 1
Rs vsrc rfin 50 noisy=0
Rl rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
ac lin 31 2.3e9 2.6e9
wrdata whole_ac.dat v(rfout)
noise v(rfout) Vs lin 1 2.44e9 2.44e9 1
wrdata whole_noise.dat inoise_spectrum
.endc
.end
