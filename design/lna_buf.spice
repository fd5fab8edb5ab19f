* lna_buf: source-follower output buffer of tabwakelna, driving the 50 ohm port of
* the interstage filter. Ports: tank vbs rfout vdd vss
*   tank  - the core's output (DC at vdd through LT)   vbs - sink gate, from lna_bias
*   rfout - output, AC-coupled to the 50 ohm port
* Budget: 7 mA (architecture); follower gain about -3 dB into 50 ohm.
* Headroom at ss_cold (R8): vdd - Vgs(SF) - Vdsat(sink) >= 0.3 V, hence a wide
* follower at low density and a sink near weak inversion.
* Simulated at tt in the sp and noise benches (benches/); not yet drawn.
.subckt lna_buf tank vbs rfout vdd vss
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
* MSK: sink, 70 fingers of 3.5 um at L = 0.5 um (R3: short enough for a fast gate),
*      mirrors the 100 uA buffer leg of lna_bias 70:1 to 7 mA; Vdsat ~ 0.1 V.
XMSK sfo vbs vss vss sg13_lv_nmos w=245u l=0.5u ng=70
+ as=47.6p ad=46.55p ps=279.2u pd=271.6u
* Cout: 8 pF DC block to the 50 ohm port: 8 ohm at 2.44 GHz, 0.15 dB of loss.
XCout sfo rfout cap_cmim w=73u l=73u
* Estimated wire loads until layout replaces them (fF, to vss)
Cw_sfo sfo vss 30f
Cw_vbs vbs vss 10f
Cw_rfout rfout vss 20f
.ends lna_buf
