* lna_buf: source-follower output buffer of tabwakelna, driving the 50 ohm port of
* the interstage filter. Ports: tank vbs on rfout vdd vss
*   tank  - the core's output (DC at vdd through LT)   vbs - sink gate, from lna_bias
*   on    - high while awake: the sink's footer switch  rfout - output, AC-coupled to the 50 ohm port
* Budget: 7 mA (architecture); follower gain about -3 dB into 50 ohm.
* Headroom at ss_cold (R8): vdd - Vgs(SF) - Vdsat(sink) >= 0.3 V, hence a wide
* follower at low density and a wide, short sink (low Vdsat).
* Power-down: the follower's gate sits at vdd through LT, so in sleep the whole
* supply stands across the sink; the footer switch stacks a second off device
* under it (design notes 16). lna_bias holds a 1:70 replica of the footer under
* the sink's diode, so the drop across the footer does not move the ratio.
* Simulated at tt in the sp and noise benches (benches/); not yet drawn.
.subckt lna_buf tank vbs on rfout vdd vss
* MSF: follower, 200 fingers of 2 um = 400 um at 17.5 uA/um: low Vgs for the swing,
*      gm ~ 80 mS against the 50 ohm load; rfmode=1 (R5). 20 unit cells of 10
*      fingers (the RF model's rgo = 40 ohm is per instance).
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
* MSK: sink, 70 fingers of 7 um at L = 0.25 um, mirrors the 100 uA buffer leg of
*      lna_bias 70:1 to 7 mA. W/L four times that of 3.5 um at 0.5 um halves its
*      Vov (Vdsat 0.26 -> ~0.14 V at tt) for the same gate area, so the same
*      precharge charge (R3: L <= 0.5 um).
XMSK sfo vbs sks vss sg13_lv_nmos w=490u l=0.25u ng=70
+ as=95.2p ad=93.1p ps=531.2u pd=516.6u
* MFT: footer switch, 70 fingers of 2.2 um at L = 0.13 um, on while awake: ~3 ohm,
*      ~20 mV at 7 mA; off in sleep, it stacks under the sink and cuts its leakage.
XMFT sks on vss vss sg13_lv_nmos w=154u l=0.13u ng=70
+ as=29.92p ad=29.26p ps=185.6u pd=180.6u
* Cout: 8 pF DC block to the 50 ohm port: 8 ohm at 2.44 GHz, 0.15 dB of loss.
XCout sfo rfout cap_cmim w=73u l=73u
* Estimated wire loads until layout replaces them (fF, to vss)
Cw_sfo sfo vss 30f
Cw_vbs vbs vss 10f
Cw_sks sks vss 20f
Cw_on on vss 10f
Cw_rfout rfout vss 20f
.ends lna_buf
