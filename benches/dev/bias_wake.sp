* bias_wake: lna_bias with lna_pdwake through two wakes (development bench)

.param t1=200n        $ enable edge of wake 1 (50 % point)
.param tw=600n        $ awake time of each wake
.param tpre=60n       $ precharge: 2nd clock edge after enable (>= 57 ns)
.param tslp=62.5n     $ sleep between wakes: two 32 MHz cycles
.param t2={t1+tw+tslp}
.param tend={t2+tw+300n}
.param tr=100p        $ edges of on and pre
.param iref0=100u

vsup vdd 0 {vdd}

* Sequencer outputs through a kit buffer's drive (1 kohm), 100 ps edges
von ons 0 pwl(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t1+tw-tr/2} {vdd} {t1+tw+tr/2} 0
+ {t2-tr/2} 0 {t2+tr/2} {vdd} {t2+tw-tr/2} {vdd} {t2+tw+tr/2} 0)
ron ons on 1k
vpre pres 0 pwl(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t1+tpre-tr/2} {vdd} {t1+tpre+tr/2} 0
+ {t2-tr/2} 0 {t2+tr/2} {vdd} {t2+tpre-tr/2} {vdd} {t2+tpre+tr/2} 0)
rpre pres pre 1k

* Reference: 100 uA, 1 Mohm || 1 pF, on 5-7 ns after enable, off with enable
iref 0 iref pwl(0 0 {t1+5n} 0 {t1+7n} {iref0} {t1+tw} {iref0} {t1+tw+2n} 0
+ {t2+5n} 0 {t2+7n} {iref0} {t2+tw} {iref0} {t2+tw+2n} 0)
rref iref 0 1meg
cref iref 0 1p

xbias iref vbd vbf g vsd vbs vdd 0 lna_bias
xpdw on pre vbd vbf g vsd vbs vcas vdd 0 lna_pdwake

* Stand-in for the core: M1 with Cex (g to source) and Cdc to the 50 ohm source
vm1s dsup 0 0.55
vm1 dsup d1 0
xm1 d1 g 0 0 sg13_lv_nmos w=270u l=0.13u ng=135 rfmode=1
+ as=51.6p ad=51.6p ps=323.6u pd=323.6u
xcex g 0 cap_cmim w=10.48u l=10.48u
xcdc g lgo cap_cmim w=40.8u l=40.8u
rsrc lgo 0 50
xccas vcas 0 cap_cmim w=36.5u l=36.5u
* Stand-in for the buffer's sink, drain at the follower's output level
vsks ksup 0 0.6
vsk ksup dk 0
xsk dk vbs 0 0 sg13_lv_nmos w=245u l=0.5u ng=70
+ as=47.6p ad=46.55p ps=279.2u pd=271.6u
* The core's and buffer's estimated wire loads on g, vcas and vbs
cwg g 0 15f
cwc vcas 0 10f
cws vbs 0 10f

.save v(on) v(pre) v(vcas) v(g) v(vbd) v(vbf) v(vsd) v(vbs) i(vm1) i(vsk) i(vsup)

.options method=gear reltol=1e-4
.tran 20p {tend}
* times and the logic threshold, as vectors for the control section
.csparam t1={t1}
.csparam t2={t2}
.csparam tw1={t1+tw}
.csparam tw2={t2+tw}
.csparam tend={tend}
.csparam vh={vdd/2}
.csparam vc9={0.9*vdd}

* Stand-in loads of kit devices (M1 with Cex and Cdc, the buffer sink, Ccas 2 pF)
* keep M1's and the sink's drain currents on their own 0 V sources, apart from vdd.
* Sleep 200 ns, wake 1, sleep two 32 MHz cycles, wake 2, sleep 300 ns. Per wake k
* the deck prints the bias errors at the fall of pre (eg_k_mv, ef_k_mv, es_k_mv), the
* errors to the wake's final value (gfin_k_mv, bsfin_k_mv), the settling times of M1's
* and the sink's currents to 1 % (tm1_k_ns, tsk_k_ns) with those currents (im1_k_ma,
* isk_k_ma), and tcas_k_ns; then ipd0_ua, ipd_ua and iact_ma from vdd.
* Every meas has its own name and is never set before it runs, so that one that finds
* nothing fails the line that scales it and no figure comes from an old value.

.control
run
* errors between the bypassed nodes at the fall of pre (mV)
let eg = (v(g) - v(vbd)) * 1000
let ef = (v(vbf) - v(vbd)) * 1000
let es = (v(vbs) - v(vsd)) * 1000
meas tran eg1 find eg when v(pre)=vh fall=1 td=t1
meas tran ef1 find ef when v(pre)=vh fall=1 td=t1
meas tran es1 find es when v(pre)=vh fall=1 td=t1
meas tran eg2 find eg when v(pre)=vh fall=1 td=t2
meas tran ef2 find ef when v(pre)=vh fall=1 td=t2
meas tran es2 find es when v(pre)=vh fall=1 td=t2
* final values: the last 25 ns of each wake
meas tran gf1 avg v(g) from=tw1-30n to=tw1-5n
meas tran bf1 avg v(vbs) from=tw1-30n to=tw1-5n
meas tran mf1 avg i(vm1) from=tw1-30n to=tw1-5n
meas tran sf1 avg i(vsk) from=tw1-30n to=tw1-5n
meas tran gf2 avg v(g) from=tw2-30n to=tw2-5n
meas tran bf2 avg v(vbs) from=tw2-30n to=tw2-5n
meas tran mf2 avg i(vm1) from=tw2-30n to=tw2-5n
meas tran sf2 avg i(vsk) from=tw2-30n to=tw2-5n
meas tran gp1 find v(g) when v(pre)=vh fall=1 td=t1
meas tran bp1 find v(vbs) when v(pre)=vh fall=1 td=t1
meas tran gp2 find v(g) when v(pre)=vh fall=1 td=t2
meas tran bp2 find v(vbs) when v(pre)=vh fall=1 td=t2
* last exit from the +-1 % band of the final current, after the enable edge
let dm1 = abs(i(vm1) / mf1 - 1)
let dsk = abs(i(vsk) / sf1 - 1)
meas tran xm1a when dm1=0.01 cross=last from=t1 to=tw1-5n
meas tran xska when dsk=0.01 cross=last from=t1 to=tw1-5n
let dm2 = abs(i(vm1) / mf2 - 1)
let dsk2 = abs(i(vsk) / sf2 - 1)
meas tran xm1b when dm2=0.01 cross=last from=t2 to=tw2-5n
meas tran xskb when dsk2=0.01 cross=last from=t2 to=tw2-5n
* the cascode gate's rise
meas tran tc1 when v(vcas)=vc9 rise=1 td=t1
meas tran tc2 when v(vcas)=vc9 rise=1 td=t2
* supply current from vdd
meas tran is0 avg i(vsup) from=t1-101n to=t1-1n
meas tran isl avg i(vsup) from=tend-100n to=tend
meas tran iac avg i(vsup) from=tw2-100n to=tw2
let eg_1_mv = eg1
let ef_1_mv = ef1
let es_1_mv = es1
let eg_2_mv = eg2
let ef_2_mv = ef2
let es_2_mv = es2
let gfin_1_mv = (gp1 - gf1) * 1000
let bsfin_1_mv = (bp1 - bf1) * 1000
let gfin_2_mv = (gp2 - gf2) * 1000
let bsfin_2_mv = (bp2 - bf2) * 1000
let tm1_1_ns = (xm1a - t1) * 1e9
let tsk_1_ns = (xska - t1) * 1e9
let tm1_2_ns = (xm1b - t2) * 1e9
let tsk_2_ns = (xskb - t2) * 1e9
let im1_1_ma = mf1 * 1000
let isk_1_ma = sf1 * 1000
let im1_2_ma = mf2 * 1000
let isk_2_ma = sf2 * 1000
let tcas_1_ns = (tc1 - t1) * 1e9
let tcas_2_ns = (tc2 - t2) * 1e9
let ipd0_ua = -is0 * 1e6
let ipd_ua = -isl * 1e6
let iact_ma = -iac * 1000
print eg_1_mv ef_1_mv es_1_mv gfin_1_mv bsfin_1_mv tm1_1_ns tsk_1_ns im1_1_ma isk_1_ma
print eg_2_mv ef_2_mv es_2_mv gfin_2_mv bsfin_2_mv tm1_2_ns tsk_2_ns im1_2_ma isk_2_ma
print tcas_1_ns tcas_2_ns ipd0_ua ipd_ua iact_ma
.endc

.end
