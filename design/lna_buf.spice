* lna_buf output buffer
.subckt lna_buf tank vbs on hpon rfout vdd vss

* Follower
* MSF: 200 fingers of 2 um = 400 um at 17.5 uA/um, low Vgs for headroom; 1/gm ~ 10 ohm.
*      20 unit cells of 10 fingers, because the RF model's rgo = 40 ohm is per instance.
XMSFa vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFb vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFc vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFd vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFe vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFf vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFg vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFh vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFi vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFj vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFk vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFl vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFm vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFn vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFo vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFp vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFq vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFr vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFs vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMSFt vdd tank sfo vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* Sink and footer
* MSK: 70 fingers of 7 um at L = 0.25 um, 70:1 to the bias leg's M5 (7 mA). Short and wide
*      for a low Vdsat (~0.14 V) at the gate area the wake precharge can charge in time.
*      Split 20 + 50 with a footer each: at low power only MSKA's footer closes, and with
*      the bias legs at half current the follower runs at 1.1 mA (tt), the share that the
*      low-power sweep chose (design note 61).
XMSKA sfo vbs ska vss sg13_lv_nmos w=140u l=0.25u ng=20
+ as=27.2p ad=26.6p ps=151.8u pd=147.6u
XMSKB sfo vbs skb vss sg13_lv_nmos w=350u l=0.25u ng=50
+ as=68.0p ad=66.5p ps=379.4u pd=369u
* MFTA, MFTB: footer switches, ~3 ohm (20 mV at 7 mA) together while awake. In sleep the
*      follower's gate sits at vdd through LT, so the sink alone would leak ~7 uA at
*      ff_hot; the stacked footers cut that. lna_bias holds a 1:70 replica under M5.
*      MFTB's gate is hpon (awake at high power).
XMFTA ska on vss vss sg13_lv_nmos w=44u l=0.13u ng=20
+ as=8.55p ad=8.36p ps=53u pd=51.6u
XMFTB skb hpon vss vss sg13_lv_nmos w=110u l=0.13u ng=50
+ as=21.37p ad=20.9p ps=132.6u pd=129u
* MPU: sleep pull-up of the follower's source. With the footer off nothing else holds
*      sfo, and the follower (its gate at vdd through LT) charged sfo and Cout in weak
*      inversion for microseconds after each sleep entry, a 1/t tail in the supply
*      current. Held at vdd, the follower is off at once. A pull-down cannot serve here,
*      since the follower's gate stays at vdd.
XMPU sfo on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output
* Rbt: 27 ohm back-termination; with the follower's ~10 ohm the port sees ~37 ohm plus
*      Cout, S22 <= -10 dB at every corner. It costs ~2.5 dB of S21, recovered in the tank.
XRbt sfo sbt vss rppd w=20u l=1.8u b=0
* Cout: 8 pF DC block to the 50 ohm port (8 ohm at 2.44 GHz)
XCout sbt rfout cap_cmim w=73u l=73u

* Supply decoupling
* Cdec: 20 pF (four 5 pF cap_cmim) from vdd to vss beside the follower, whose drain
*       current is the output's. Without it the vdd pin wire sits in the signal loop and
*       the packaged gain peak falls to 2.24 GHz. Rdec damps its resonance with the wires.
XCdec1 vdd dcx cap_cmim w=57.68u l=57.68u
XCdec2 vdd dcx cap_cmim w=57.68u l=57.68u
XCdec3 vdd dcx cap_cmim w=57.68u l=57.68u
XCdec4 vdd dcx cap_cmim w=57.68u l=57.68u
* Rdec: 3 ohm
XRdec dcx vss vss rppd w=60u l=0.4u b=0

* Estimated wire loads until layout replaces them (fF)
Cw_sfo sfo vss 30f
Cw_sbt sbt vss 10f
Cw_vbs vbs vss 10f
Cw_ska ska vss 6f
Cw_skb skb vss 14f
Cw_hpon hpon vss 6f
Cw_on on vss 10f
Cw_rfout rfout vss 20f
.ends lna_buf
