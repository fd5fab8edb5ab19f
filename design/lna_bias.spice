* lna_bias ratioed-mirror bias
.subckt lna_bias iref vbd vbf g vsd vbs vdd vss

* Core leg
* Rin: 500 ohm from the pin to the diode; keeps the reference line's capacitance one RC
*      away from vbd; small, so that the precharge current drops only ~50 mV on it.
XRin iref vbd vss rppd w=1u l=1.7u b=0
* M3: core-leg diode, 3 fingers of 2 um at L = 0.13 um: M1's finger and density
*     (16.7 uA/um at 100 uA), ratio 135/3 = 45 to M1.
XM3 vbd vbd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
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

* Buffer leg
* M4: copy of M3 (same fingers), takes the buffer leg's 100 uA from vbd.
XM4 vpm vbd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
* MP1/MP2: 1:1 PMOS mirror, 4 fingers of 5 um at L = 0.5 um (matching); wide for a low
*          Vsg (~0.61 V), so M4's drain sits near M3's at 1.2 V.
XMP1 vpm vpm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMP2 vsd vpm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* M5: buffer-leg diode, one finger of the sink (7 um, L = 0.25 um): 1:70 to its 70.
XM5 vsd vsd vsf vss sg13_lv_nmos w=7u l=0.25u ng=1
+ as=2.38p ad=2.38p ps=14.68u pd=14.68u
* MFR: replica of the buffer's footer switch, one of its 70 fingers (2.2 um, L = 0.13
*      um), gate at vdd: the same ~20 mV under M5 as under the sink, so the 1:70
*      ratio holds. No current flows here in sleep (the reference is off).
XMFR vsf vdd vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
+ as=0.748p ad=0.748p ps=5.08u pd=5.08u
* Rq: 10 kohm, with Cq and the sink's own gate (~1.2 pF) a ~10 MHz low-pass: keeps M5's
*     and the mirror's noise (x70 in the sink) off vbs (-46 dB at 2.44 GHz); bypassed
*     while `pre`.
XRq vsd vbs vss rppd w=0.5u l=19.4u b=0
* Cq: 0.2 pF at the sink's gate: with the sink's own Cgs it holds vbs against the output
*     swing fed back through the sink's Cgd; small, since the leg charges it at wake.
XCq vbs vss cap_cmim w=11.5u l=11.5u
* Estimated wire loads until layout replaces them (fF, to vss)
Cw_vbd vbd vss 5f
Cw_vbf vbf vss 5f
Cw_vpm vpm vss 5f
Cw_vsd vsd vss 5f
Cw_vsf vsf vss 2f
.ends lna_bias
