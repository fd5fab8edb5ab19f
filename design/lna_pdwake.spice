* lna_pdwake power-down and fast-wake switches
.subckt lna_pdwake on pre lg lp vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss

* Drivers
* on -> onb: small input (~5 fF on `on`); onb drives the pull-downs, the vcas driver and
*     the low-gain drivers.
XN1 onb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 onb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vcas driver: vdd while `pre` is high, vss in sleep, so the core is stacked off; in
*     between, lna_bias's leg holds vcas. The PMOS (8 um) charges Ccas (6 pF) in a few ns.
XN2 vcas onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 vcas preb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* pre -> preb in one stage: drives the gates' PMOS (100 um, ~0.2 pF). Its pull-up is
*     weak (2 um): preb rises in ~0.4 ns, so the PMOS turns off no earlier than the NMOS.
XN3 preb pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3 preb pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pre -> pren -> prep in two stages: a light first stage and a strong second one, so
*     prep falls (in ~0.15 ns) while preb rises, for the gates' NMOS.
XN5 pren pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5 pren pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4 prep pren vss vss sg13_lv_nmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP4 prep pren vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Low-gain drivers: lgon = NOR(onb, lgb), high only while awake at low gain, for the
*     core's shunt switch (60 um, ~0.1 pF), so that it is off in sleep whatever lg does;
*     hg = NOR(onb, lg), high only while awake at high gain, for the core's pull-up Rpu.
XN6 lgb lg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP6 lgb lg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7 lgon onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN8 lgon lgb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7 lgx onb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XP8 lgon lgb lgx vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XN9 hg onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN10 hg lg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9 hgx onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP10 hg lg hgx vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Power-mode drivers: lpon = NOR(onb, lpb), high only while awake at low power, for the
*     core's MPR (80 um PMOS, ~0.1 pF) and lna_bias's MSL; hpon = NOR(onb, lp), high only
*     while awake at high power, for the buffer's MFTB (110 um, ~0.17 pF)
XN11 lpb lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP11 lpb lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN12 lpon onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN13 lpon lpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP12 lpx onb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XP13 lpon lpb lpx vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XN14 hpon onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN15 hpon lp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP14 hpx onb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XP15 hpon lp hpx vdd sg13_lv_pmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Sleep pull-downs
* g: 2 um empties the ~3 pF at g in a few ns after `on` falls; its junction at g is ~2 fF.
XNG g onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vbs: the same for the sink's gate (~1.2 pF): the buffer is off in sleep.
XNS vbs onb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge bypasses
* While `pre` is high, transmission gates short Rf, Rb and Rq, so the reference charges
* g, Cf and the pin at once and the buffer leg charges vbs; Ron*C <= 3 ns at ss_cold.
* An NMOS alone passing ~0.66 V is off at ss_cold (1.08 V, -40 C), hence the PMOS.
* Each PMOS has its n-well on its driven end (nearer the diode): with the well at vdd
* its reverse body bias would raise its resistance at 0.55-0.65 V 2 to 6 times.
* TGF across Rf and TGB across Rb: in series they carry the charge of g (~3.2 pF).
*     PMOS 40 um (well on the driven end): ~0.3 kohm at 0.66 V at ss_cold, where the
*     NMOS is off; NMOS 40 um carries the ramp's first 0.5 V and cancels the PMOS's
*     charge at switch-off (equal widths, equal gate swings).
XTGFN vbd prep vbf vss sg13_lv_nmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
XTGFP vbd preb vbf vbd sg13_lv_pmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
XTGBN vbf prep g vss sg13_lv_nmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
XTGBP vbf preb g vbf sg13_lv_pmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
* TGQ across Rq: the sink's gate and Cq (~1.4 pF): 20 um each, ~1 kohm at 0.60 V at
*     ss_cold (1.4 ns).
XTGQN vsd prep vbs vss sg13_lv_nmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XTGQP vsd preb vbs vsd sg13_lv_pmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* TGD from d5 to vsd: makes M5 a diode while `pre` is high and lna_ota rests, as the
*     plain mirror was, so MP2's 100 uA charges vsd and vbs; 10 um each, a few hundred
*     ohm at 0.6 V at ss_cold.
XTGDN d5 prep vsd vss sg13_lv_nmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XTGDP d5 preb vsd d5 sg13_lv_pmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* Estimated wire loads until layout replaces them (fF, to vss)
Cw_onb onb vss 5f
Cw_pren pren vss 3f
Cw_preb preb vss 10f
Cw_prep prep vss 10f
Cw_lgx lgx vss 3f
Cw_hgx hgx vss 2f
Cw_lpb lpb vss 3f
Cw_lpx lpx vss 3f
Cw_hpx hpx vss 3f
* Estimated n-well-to-substrate capacitance of the gates' PMOS wells, until extraction
Cnw_vbd vbd vss 20f
Cnw_vbf vbf vss 20f
Cnw_vsd vsd vss 15f
.ends lna_pdwake
