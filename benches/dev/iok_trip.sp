* iok_trip: trip points of the reference-present flag, reference swept slowly (development bench)

.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice

* Awake: on high and pre low through a kit buffer's 1 kohm, high gain
Vdd vdd 0 {vdd}
Von on_d 0 {vdd}
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k
Rlg lg 0 1k

* Power mode: lp_mode=0 high power, 1 low power (--at lp_mode=0,1)
.param lp_mode=0
Vlp lp_d 0 {lp_mode*vdd}
Rlp lp_d lp 1k

Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref on pre lg lp iok vdd 0 vssrf tabwakelna
Xret vssrf 0 downbonds_rf

* The reference from 2 uA up to 100 uA and back down in 20 us each way; Vpin reads what
* enters the pin, the diodes' total current within nA at this rate (g charges at about
* 20 nA). Start at 2 uA, below any falling trip: with no reference at all the awake IP's
* operating point failed at ss_cold at low power.
.param tramp=20u
Iref 0 irefs PWL(0 2u {tramp} 100u {2*tramp} 2u)
Rref irefs 0 1meg
Cref irefs 0 1p
Vpin irefs iref 0

.save v(vdd) v(iok) v(xdut.xbias.sn) v(xdut.vbd) i(vpin) i(vdd)
.option klu
.control
tran 10n 40u 0 20n
let half = v(vdd)[0]/2
meas tran t_rise when v(iok)=$&half rise=1
meas tran t_fall when v(iok)=$&half fall=1
meas tran i_rise_a find i(vpin) at=t_rise
meas tran i_fall_a find i(vpin) at=t_fall
meas tran vbd_rise find v(xdut.vbd) at=t_rise
meas tran vbd_fall find v(xdut.vbd) at=t_fall
meas tran sn_rise find v(xdut.xbias.sn) at=t_rise
meas tran sn_fall find v(xdut.xbias.sn) at=t_fall
let i_rise = 1e6*i_rise_a
let i_fall = 1e6*i_fall_a
echo "i_rise_ua = $&i_rise"
echo "i_fall_ua = $&i_fall"

* Supply current with the reference at 100 uA, and iok at its ends
meas tran ivdd_full find i(vdd) at=20u
let ivdd = -1e3*ivdd_full
echo "i_vdd_full_ma = $&ivdd"
meas tran sn_full find v(xdut.xbias.sn) at=20u
meas tran iok_full find v(iok) at=20u
meas tran iok_end find v(iok) at=40u
.endc
.end
