* sp: S-parameters of tabwakelna, 0.1 to 10 GHz
.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Print the cascode's bias, the core's and the follower's currents and the awake power
op
let m2_vds = v(xdut.tank) - v(xdut.xcore.mid)
let m1_vds = v(xdut.xcore.mid) - v(xdut.src)
let m1_vgs = v(xdut.g) - v(xdut.src)
let m1_vsb = v(xdut.src) - v(vss)
let i_core_ma = 1e3*i(l.xdut.xls.l1)
let i_vdd_ma = -1e3*i(vdd)
echo "m2_vds_v = $&m2_vds"
echo "m1_vds_v = $&m1_vds"
echo "m1_vgs_v = $&m1_vgs"
echo "m1_vsb_v = $&m1_vsb"
echo "i_core_ma = $&i_core_ma"
echo "i_vdd_ma = $&i_vdd_ma"
let i_follower = 1e3*(@n.xdut.xbuf.xmska.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xmskb.nsg13_lv_nmos[ids])
let p_active = v(vdd)*i_vdd_ma
echo "i_follower_ma = $&i_follower"
echo "p_active_mw = $&p_active"

* Print each copy's drain beside its diode's: M1 (mid) and M4 (d4) against M3 (d3),
* MP2 (d5) against MP1 (vpm), the sink (sfo) against M5 (d5)
let v_mid = v(xdut.xcore.mid)
let v_d3 = v(xdut.xbias.d3)
let v_d4 = v(xdut.xbias.d4)
let v_vpm = v(xdut.vpm)
let v_d5 = v(xdut.d5)
let v_sfo = v(xdut.xbuf.sfo)
let v_vcas = v(xdut.vcas)
echo "v_mid = $&v_mid"
echo "v_d3 = $&v_d3"
echo "v_d4 = $&v_d4"
echo "v_vpm = $&v_vpm"
echo "v_d5 = $&v_d5"
echo "v_sfo = $&v_sfo"
echo "v_vcas = $&v_vcas"

* Print the follower's headroom: vdd - Vgs(follower) - Vdsat(sink), footer drop included
let buf_hr = v(xdut.xbuf.sfo) - v(xdut.xbuf.ska) - @n.xdut.xbuf.xmska.nsg13_lv_nmos[vdss]
echo "buf_headroom_v = $&buf_hr"

* Sweep in 10 MHz steps: 2.44 GHz on the grid, nine points in the band
sp lin 991 0.1e9 10e9

* Write Touchstone; wrs2p needs Rbase and writes nothing without it
let Rbase = 50
wrs2p sp.s2p

* Run the sweep again with the extracted core's RF cells at pre_layout=0 (sp_pl0.s2p)
alterparam core_pre_layout=0
reset
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_pl0.s2p

* The low-gain mode at the signed setting (sp_lg.s2p), with its currents
alterparam core_pre_layout=1
alterparam lg_mode=1
reset
op
let lg_i_core_ma = 1e3*i(l.xdut.xls.l1)
let lg_p_active = -v(vdd)*1e3*i(vdd)
echo "lg_i_core_ma = $&lg_i_core_ma"
echo "lg_p_active_mw = $&lg_p_active"
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_lg.s2p

* The low-power mode (sp_lp.s2p), with its currents
alterparam lg_mode=0
alterparam lp_mode=1
reset
op
let lp_i_core_ma = 1e3*i(l.xdut.xls.l1)
let lp_i_follower = 1e3*(@n.xdut.xbuf.xmska.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xmskb.nsg13_lv_nmos[ids])
let lp_p_active = -v(vdd)*1e3*i(vdd)
echo "lp_i_core_ma = $&lp_i_core_ma"
echo "lp_i_follower_ma = $&lp_i_follower"
echo "lp_p_active_mw = $&lp_p_active"
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_lp.s2p

* Both modes together (sp_lglp.s2p)
alterparam lg_mode=1
reset
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp_lglp.s2p
.endc
.end
