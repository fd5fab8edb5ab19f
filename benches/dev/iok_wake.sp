* iok_wake: the reference-present flag in a wake of the whole IP (development bench)

.include design/coil.spice
.include design/tabwakelna.spice
.include design/package.spice

* on and pre rise together at t=0 through a kit buffer's 1 kohm; pre falls at tpre,
* which the control block sets where the sequencer lets it fall: the rising edge after
* the first clock edge, rising or falling, with iok high
.param tpre=1u
Vdd vdd 0 {vdd}
Von on_d 0 PWL(0 0 100p {vdd})
Ron on_d on 1k
Vpre pre_d 0 PWL(0 0 100p {vdd} {tpre} {vdd} {tpre+100p} 0)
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

* The reference: 100 uA from tiref after en, ramped in 2 ns (--at tiref=5n,40n)
.param tiref=5n
Iref 0 iref PWL(0 0 {tiref} 0 {tiref+2n} 100u)
Rref iref 0 1meg
Cref iref 0 1p

.save v(vdd) v(on) v(pre) v(iok) v(xdut.vbd) v(xdut.g) v(xdut.xbias.sn)
.control
* Find when iok rises with pre held high
tran 20p 200n 0 50p
let half = v(vdd)[0]/2
meas tran t_iok_s when v(iok)=$&half rise=1
let t_iok = 1e9*t_iok_s
echo "t_iok_ns = $&t_iok"
meas tran vbd_at_iok find v(xdut.vbd) at=t_iok_s

* Margins to the first clock edge and to the first edge, rising or falling, at or after
* iok; pre then falls at the next rising edge (rising edges 29.25 ns after en and every
* 31.25 ns on, falling edges half a period after each)
let margin_first = 29.25 - t_iok
echo "margin_first_ns = $&margin_first"
let n_edge = ceil((t_iok_s - 29.25e-9)/15.625e-9)
if n_edge < 0
  let n_edge = 0
end
let t_edge = 29.25e-9 + 15.625e-9*n_edge
let margin = 1e9*(t_edge - t_iok_s)
let t_edge_ns = 1e9*t_edge
echo "t_edge_ns = $&t_edge_ns"
echo "margin_ns = $&margin"
let t_fall = t_edge + 31.25e-9
if n_edge - 2*floor(n_edge/2) > 0
  let t_fall = t_edge + 15.625e-9
end
let t_end = t_fall + 100e-9
let t_before = t_fall - 1e-9
set t_fall = "$&t_fall"
set t_end = "$&t_end"
set t_before = "$&t_before"
alterparam tpre = $t_fall
reset

* Run again with pre falling at that edge, and watch iok and vbd across it
tran 20p $t_end 0 50p
let half = v(vdd)[0]/2
meas tran t_iok2_s when v(iok)=$&half rise=1
meas tran t_pre_s when v(pre)=$&half fall=1
meas tran vbd_before find v(xdut.vbd) at=$t_before
meas tran vbd_min min v(xdut.vbd) from=$t_fall to=$t_end
meas tran vbd_max max v(xdut.vbd) from=$t_fall to=$t_end
meas tran iok_min min v(iok) from=$t_before to=$t_end
meas tran sn_max max v(xdut.xbias.sn) from=$t_fall to=$t_end
let kick_dn = 1e3*(vbd_before - vbd_min)
let kick_up = 1e3*(vbd_max - vbd_before)
echo "vbd_kick_down_mv = $&kick_dn"
echo "vbd_kick_up_mv = $&kick_up"
echo "iok_min_v = $&iok_min"
echo "sn_max_v = $&sn_max"
.endc
.end
