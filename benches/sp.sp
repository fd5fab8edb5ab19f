* sp: S-parameters of tabwakelna, source to buffer output, 0.1 to 10 GHz
* 50 ohm ports at rfin and rfout, the IP awake (benches/awake.inc). 10 MHz steps
* put 2.44 GHz on the grid and nine points in 2.40-2.4835 GHz. ngspice writes
* sp.s2p (Touchstone, after `let Rbase = 50`, which wrs2p needs); `python3 -m tabwakelna.sparams` prints s21_db, s11_max_db,
* k_min, mu_min and s22_db. The deck prints the operating point that R1 asks
* for: M2 (cascode) in saturation, and the core and total supply currents, and
* the buffer's headroom line of R8: vdd - Vgs(follower) - Vdsat(sink), which is
* the follower's source less the footer's drop and the sink's Vdsat (the tank
* input sits at vdd).
.include benches/awake.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
op
let m2_vds = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds]
let m2_vdsat = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
let m1_vds = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds]
let m1_vdsat = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
let i_core_ma = 15e3*@n.xdut.xcore.xm1a.nsg13_lv_nmos[ids]
let i_vdd_ma = -1e3*i(vdd)
echo "m2_vds_v = $&m2_vds"
echo "m2_vdsat_v = $&m2_vdsat"
echo "m1_vds_v = $&m1_vds"
echo "m1_vdsat_v = $&m1_vdsat"
echo "i_core_ma = $&i_core_ma"
echo "i_vdd_ma = $&i_vdd_ma"
let buf_hr = v(xdut.xbuf.sfo) - v(xdut.xbuf.sks) - @n.xdut.xbuf.xmsk.nsg13_lv_nmos[vdss]
echo "buf_headroom_v = $&buf_hr"
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sp.s2p
.endc
.end
