* tran_gain: settled transient gain of the awake IP against its S21 (development bench)

.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf

* Tone from 50 ohm into the 50 ohm load
Vtone src 0 SIN(0 6.3246m 2.44e9) AC 1
Rs src rfin 50
Rl rfout 0 50

* The case number, read back after the operating point (given by --at)
.param case=1
Vcase ncase 0 {case}
Rcase ncase 0 1meg
.save v(src) v(rfout) i(vdd) v(xdut.vbs) i(l.xdut.xls.l1) v(ncase)

* Run one case a run through signoff, from a configuration that lists this bench:
*   signoff sim benches/dev/tran_gain.toml tran_gain --corner tt --at case=1,2,...,11
* (make tran-gain)
* Each case runs 12.2 ns from the operating point, and the fundamental is taken by
* I/Q over 20 whole cycles from 4 ns against the source's. Only one transient runs
* a run, because an operating point taken after a transient is wrong with the
* coupled vssrf downbonds.
.control
* Bias and small-signal gain
op
let index = floor(v(ncase) + 0.5)
set kk = "$&index"
let i_vdd = -1e3*i(vdd)
let i_core = 1e3*i(l.xdut.xls.l1)
echo "i_vdd_op_ma = $&i_vdd"
echo "i_core_op_ma = $&i_core"
echo "vbs_op_v = $&v(xdut.vbs)"
ac lin 1 2.44e9 2.44e9
let s21 = 20*log10(2*abs(v(rfout)))
echo "s21_ac_db = $&s21"
set s21ac = "$&s21"
destroy all

* Read S21 where trap at 15 ps puts the tone: the rule maps f to f tan(x)/x, x = pi f h
let x = pi*2.44e9*15e-12
let fwarp = 2.44e9*tan(x)/x
ac lin 1 $&fwarp $&fwarp
let s21w = 20*log10(2*abs(v(rfout)))
echo "f_warp_trap15_hz = $&fwarp"
echo "s21_ac_warp_trap15_db = $&s21w"
destroy all

* Transient cases: gear at 15 ps with reltol 1e-3 first, then one setting
* changed at a time; trap10_wake has the wake bench's options, trap10_tol10 those it
* had before its abstol was raised, and trap10_supply the supply bench's
* Name the lists apart from options: `set xmu = (...)` would set the option itself.
set cases = ( gear15 trap15 trap10 trap10_rt3 trap10_xmu49 gear5 gear2 gear15_rt4 trap10_wake trap10_tol10 trap10_supply )
set methods = ( gear trap trap trap trap gear gear gear trap trap trap )
set steps = ( 15p 15p 10p 10p 10p 5p 2p 15p 10p 10p 10p )
set reltols = ( 1e-3 1e-3 1e-3 3e-4 1e-3 1e-3 1e-3 1e-4 1e-3 1e-3 1e-3 )
set xmus = ( 0.5 0.5 0.5 0.5 0.49 0.5 0.5 0.5 0.5 0.5 0.5 )
set abstols = ( 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-9 1e-10 1e-9 )
set chgtols = ( 1e-14 1e-14 1e-14 1e-14 1e-14 1e-14 1e-14 1e-14 1e-13 1e-13 1e-13 )
set trtols = ( 7 7 7 7 7 7 7 7 7 7 20 )
option klu reltol=$reltols[$kk] method=$methods[$kk] xmu=$xmus[$kk]
option abstol=$abstols[$kk] chgtol=$chgtols[$kk] trtol=$trtols[$kk]
tran 10p 12.2n 0 $steps[$kk]

* Take the fundamental by I/Q over 20 whole cycles
let w = 2*pi*2.44e9
let oi = v(rfout)*cos(w*time)
let oq = v(rfout)*sin(w*time)
let si = v(src)*cos(w*time)
let sq = v(src)*sin(w*time)
meas tran oim integ oi from=4n to=12.19672n
meas tran oqm integ oq from=4n to=12.19672n
meas tran sim integ si from=4n to=12.19672n
meas tran sqm integ sq from=4n to=12.19672n
meas tran ivdd avg i(vdd) from=4n to=12.19672n
meas tran vbs avg v(xdut.vbs) from=4n to=12.19672n
let gain = 20*log10(2*sqrt(oim^2+oqm^2)/sqrt(sim^2+sqm^2))
let err = gain - $s21ac
let ivdd_ma = -1e3*ivdd
let pts = length(time)
echo "gain_$cases[$kk]_db = $&gain"
echo "err_$cases[$kk]_db = $&err"
echo "i_vdd_$cases[$kk]_ma = $&ivdd_ma"
echo "vbs_$cases[$kk]_v = $&vbs"
echo "points_$cases[$kk] = $&pts"
.endc
.end
