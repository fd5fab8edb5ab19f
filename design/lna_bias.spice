* lna_bias ratioed-mirror bias
.subckt lna_bias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss

* Core leg
* Rin: 500 ohm from the pin to the diode; keeps the reference line's capacitance one RC
*      away from vbd; small, so that the precharge current drops only ~50 mV on it.
XRin iref vbd vss rppd w=1u l=1.7u b=0
* MC3: the diode's cascode, M2's finger at M2's density (33 uA a finger) with its gate on
*      vcb, which equals vcas: M3's drain d3 then sits where M1's drain `mid` does at every
*      corner. A plain diode held M3 at its own Vgs while mid followed vdd.
XMC3 vbd vcb d3 vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* M3: core-leg diode, 3 fingers of 2 um at L = 0.13 um: M1's finger and density
*     (16.7 uA/um at 100 uA), ratio 135/3 = 45 to M1.
XM3 d3 vbd vsrc vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* M3L: the low-power diode, a copy of M3 that MSL joins to it while lpon is high: with six
*      diode fingers on vbd every leg that copies vbd runs at half its current: the core
*      at 2.56 mA (tt) and each sink finger at 50 uA (design note 61)
XM3L d3l vbd vsrc vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* MSL: in M3L's drain, under MC3, so that its drop moves only M3L's drain voltage
XMSL d3 lpon d3l vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* Rsrc: M1's source sits 5.6 mV above vssrf on the Ls coil's 1.23 ohm and the downbonds'
*       0.0125 ohm (167 ohm a finger). The eight bias fingers on vsrc (M3 3, M4 3, M6 1,
*       MRR 1) share 167/8 = 21 ohm, so each copy sees M1's source drop.
XRsrc vsrc vss vss rppd w=20u l=1.34u b=0
* Rf: 10 kohm, with Cf (and ~0.1 pF of switch junctions) a ~50 MHz low-pass from the
*     diode to vbf: takes M3's noise and the reference line's pickup off Rb's far end
*     (-30 dB or more at 2.44 GHz).
XRf vbd vbf vss rppd w=0.5u l=19.4u b=0
* Cf: 0.2 pF, the filter's shunt (326 ohm at 2.44 GHz); no larger, since the precharge
*     charges it with g from the same 100 uA.
XCf vbf vss cap_cmim w=11.5u l=11.5u
* Rb: 10 kohm RF block into the gate (>= 5 kohm). By hand, its noise current adds
*     dF ~ |Z back from g|^2 / (50 ohm * Rb) ~ 0.04 (~140 ohm back from g), the
*     budget's line; bypassed while `pre`, so it costs no wake time.
XRb vbf g vss rppd w=0.5u l=19.4u b=0

* Cascode gates
* M6: one finger from vbd, with no cascode, so that the legs below start from the
*     reference alone (vcb gates the cascoded copies); its drain's spread moves vcb little.
XM6 vp6 vbd vsrc vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 vp6 vp6 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* vcb: an M2 finger at its density over 7.5 kohm: vcb = Vgs(M2) + 0.22 to 0.29 V, so
*      M1, M3 and M4 share one drain voltage well above their knee (about 0.12 V) and
*      below vbd less the cascode's saturation voltage at every corner.
XMPB vcb vp6 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCB vcb vcb scb vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDB scb vss vss rppd w=0.5u l=14.5u b=0
* vcas: the same leg three times over for Ccas (6 pF in lna_core), so vcas = vcb. While
*       `pre` is high lna_pdwake holds vcas at vdd; after it this leg brings vcas down to
*       its level (Ccas over about 3 kohm).
XMPC vcas vp6 vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
+ as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMCC vcas vcas scc vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRDC1 scc vss vss rppd w=0.5u l=14.5u b=0
XRDC2 scc vss vss rppd w=0.5u l=14.5u b=0
XRDC3 scc vss vss rppd w=0.5u l=14.5u b=0

* Buffer leg
* M4: copy of M3 (same fingers) with the same cascode, takes the buffer leg's 100 uA
XM4 d4 vbd vsrc vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMC4 vpm vcb d4 vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* MP1/MP2: 1:1 PMOS mirror, 4 fingers of 5 um at L = 0.5 um (matching); MP2's drain is
*          held at the follower's source level, near MP1's vdd - Vsg.
XMP1 vpm vpm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMP2 d5 vpm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* M5: one finger of the sink (7 um, L = 0.25 um): 1:70 to its 70. Its gate is driven
*     by lna_ota, which holds its drain d5 at the follower's source level sfr, so that
*     M5 and the sink see the same drain voltage.
XM5 d5 vsd vsf vss sg13_lv_nmos w=7u l=0.25u ng=1
+ as=2.38p ad=2.38p ps=14.68u pd=14.68u
* MFR: replica of the buffer's footer switch, one of its 70 fingers (2.2 um, L = 0.13
*      um), gate at vdd: the same ~20 mV under M5 as under the sink, so the 1:70
*      ratio holds. No current flows here in sleep (the reference is off).
XMFR vsf vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
+ as=0.748p ad=0.748p ps=5.08u pd=5.08u

* Follower replica
* MSR: one follower finger (2 um) at the follower's density (33 uA against 17.5 uA/um),
*      gate and drain at vdd: sfr = vdd - Vgs(follower), 16 mV above sfo (LT's drop)
XMSR vdd vdd sfr vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCR sfr vcb dr vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRR dr vbd vsrc vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cc, Rz: Miller compensation of lna_ota across M5
XCC vsd cz cap_cmim w=20u l=20u
XRZ cz d5 vss rppd w=0.5u l=4u b=0

* Rq: 10 kohm, with Cq and the sink's own gate (~1.2 pF) a ~10 MHz low-pass: keeps M5's
*     and the mirror's noise (x70 in the sink) off vbs (-46 dB at 2.44 GHz); bypassed
*     while `pre`.
XRq vsd vbs vss rppd w=0.5u l=19.4u b=0
* Cq: 0.2 pF at the sink's gate: with the sink's own Cgs it holds vbs against the output
*     swing fed back through the sink's Cgd; small, since the leg charges it at wake.
XCq vbs vss cap_cmim w=11.5u l=11.5u
* Reference-present flag
* MIS, MCIS: a sixth of M3 and of MC3 (one 1 um finger each at their length, MCIS's gate on
*      vcb), so that the copy runs at the diode's density and drain voltage: with its drain
*      on sn, a plain copy tripped 23 % lower at low power (half the density).
XMCIS sn vcb ds vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIS ds vbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MSIL, MISL: the same for MSL and M3L, joined while lpon is high, so that sn reads the sum
*      of both diodes in either mode
XMSIL ds lpon dsl vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMISL dsl vbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* RIS: 216 kohm to vdd makes the threshold without the reference: the copy pulls sn down
*      to the trigger's lower trip at about 3.3 uA, 24 uA in the diodes. rppd (10 %, +170 ppm/K)
*      holds the rise within 20 to 28 uA over the corners, where rhigh (25 %, -2300 ppm/K)
*      spread it from 18 to 40 uA. Awake, the copy draws vdd/RIS (5.4 uA) in either mode.
XRIS vdd sn vss rppd w=0.5u l=420u b=0
* Schmitt trigger: MIP3 at half MIP1's width sets the lower trip (sn falling) and MIN3 at
*      half MIN1's the upper, so that iok falls at about 60 % of its rising current. None
*      of it conducts at rest: sn sits at vdd in sleep (vbd and lpon low) and below 0.07 V
*      with the reference on, through the kick on vbd when pre falls.
XMIP1 sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP2 sq sn sp vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN2 sq sn sx vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN1 sx sn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP3 sp sq vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN3 sx sq vdd vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Output buffer: two small inverters, full swing into the sequencer's one cell input
XMIN4 sqb sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP4 sqb sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN5 iok sqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP5 iok sqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire loads until layout replaces them (fF, to vss)
Cw_vbd vbd vss 5f
Cw_vbf vbf vss 5f
Cw_vpm vpm vss 5f
Cw_vsd vsd vss 5f
Cw_vsf vsf vss 2f
Cw_vcb vcb vss 5f
Cw_d5 d5 vss 5f
Cw_sfr sfr vss 3f
Cw_d3 d3 vss 2f
Cw_d4 d4 vss 2f
Cw_d3l d3l vss 2f
Cw_vsrc vsrc vss 5f
Cw_vp6 vp6 vss 3f
Cw_scb scb vss 2f
Cw_scc scc vss 2f
Cw_dr dr vss 1f
Cw_cz cz vss 1f
Cw_sn sn vss 2f
Cw_ds ds vss 1f
Cw_dsl dsl vss 1f
Cw_sp sp vss 1f
Cw_sx sx vss 1f
Cw_sq sq vss 2f
Cw_sqb sqb vss 2f
Cw_iok iok vss 10f
.ends lna_bias
