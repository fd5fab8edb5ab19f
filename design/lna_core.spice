* lna_core cascode core
.subckt lna_core lgo g src tank vcas lgon hg lpon vdd vss

* Input device
* M1: 135 fingers of 2 um at L = 0.13 um = 270 um, 4.5 mA at 16.7 uA/um (make sizing).
*     Fifteen cells of 9 fingers, each its own instance, because the RF model adds
*     rgo = 40 ohm per instance: one 135-finger instance would put 40 ohm in the gate.
XM1a mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1b mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1c mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1d mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1e mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1f mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1g mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1h mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1i mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1j mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1k mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1l mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1m mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1n mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM1o mid g src vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u

* Cascode
* M2: the same 15 cells as M1, so that `mid` sits near 0.57 V with vcas at vdd
XM2a tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2b tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2c tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2d tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2e tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2f tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2g tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2h tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2i tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2j tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2k tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2l tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2m tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2n tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u
XM2o tank vcas mid vss sg13_lv_nmos w=18u l=0.13u ng=9 rfmode=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u

* Matching and tank
* Cex: 90 fF gate to source, moves Re{Zopt} of M1 from 77 to 50 ohm (make sizing)
XCex g src cap_cmim w=7.68u l=7.68u
* Cdc: 2.5 pF DC block from the gate coil (-26 ohm, tuned out by Lg). Kept small,
*      because the wake precharge charges it from the 100 uA reference.
XCdc lgo g cap_cmim w=40.8u l=40.8u
* CT: 0.49 pF tank capacitor; with M2's drain, the buffer's gate, the shunt's Cb behind
*     the off MN and the wiring (~0.72 pF) it resonates LT = 3.5 nH at 2.44 GHz at tt,
*     trimmed on the extracted core with its RF cells at pre_layout=1; it was 0.57 pF
*     before the shunt, which adds ~0.08 pF, and was cut to hold the tank where it was
XCT tank vdd cap_cmim w=18u l=18u
* Rt: 316 ohm across the tank, rppd and rsil in series: loaded Rp = 805 || 316 = 227 ohm,
*     Q ~ 4.2, so that cap_cmim's +-10% costs well under 1 dB. The pair rises when hot and
*     offsets the transistors' fall of gain: 386 ohm at ss_hot, 321 at ss_cold, 309 at
*     ff_hot, 260 at ff_cold.
* Rt's rppd: 193.8 ohm at +170 ppm/K
XRt tank rtm vss rppd w=4u l=2.72u b=0
* Rts: 101.4 ohm of rsil at +3100 ppm/K, 14.1 squares; with MPR's share below, the chain
*      reads 318 ohm at high power and sits near +1300 ppm/K
XRts rtm rx vss rsil w=2u l=28.2u b=0
* Rlp: 212 ohm of rppd put in the tank's load at low power, where MPR opens: Rp rises from
*      227 to 311 ohm, for 2.7 dB of S21 at no current (design note 61)
XRlp rx vdd vss rppd w=4u l=3u b=0
* MPR: 80 um, about 25 ohm, bridges Rlp at high power and in sleep (lpon low)
XMPR rx lpon vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=15.2p ad=15.2p ps=101u pd=93u
* Low-gain shunt: with lgon high (low gain, awake) MN closes Cb and Rsh from the tank to
*     vss, about 20 ohm in series with 3 pF (-j22 ohm), so that the tank's impedance and
*     the gain fall ~17 dB while M1's bias, the input match and every bias stay as they
*     are (no settling). A load on the tank keeps the noise after the core at its share:
*     the tank's noise rises only with the added conductance, where steering M1's current
*     past the tank raised it by the square of the current ratio and put the low-gain NF
*     over 10 dB (design note 57). Cb blocks the tank's DC, so that the switch is an NMOS
*     whose source sits on vss: off, its channel is held by that fixed source and its
*     drain sits near vdd, and it does not load the tank unevenly on the tank's swing, as
*     a PMOS from the tank to vdd did at ff_hot (design note 58). R and X of the shunt are
*     about equal, where its conductance is least sensitive to R.
* Cb: 3 pF, 84 x 24 um, so that it lies in one row above Rts; its top plate on the tank
XCb tank x cap_cmim w=84u l=24u
* Rsh: 9.2 to 10.8 ohm of rppd, in series with MN's 8.4 to 15 ohm
XRsh x y vss rppd w=20u l=0.5u b=0
* MN: 60 um (12 fingers of 5 um), 8.4 to 15 ohm on
XMN y lgon vss vss sg13_lv_nmos w=60u l=0.13u ng=12 as=11.4p ad=11.4p ps=76u pd=70u
* Rpu: 31 to 71 kohm of rhigh from y to hg, which lna_pdwake holds at vdd only while
*      awake at high gain: MN's drain then sits near vdd; in sleep and at low gain hg is low,
*      so MN's drain does not leak at vdd in sleep (0.56 uA at ff_hot for 60 um would) and
*      nothing flows at low gain. y follows hg in 90 to 210 ns (Rpu with Cb); the tank sees
*      Rpu's 14 to 32 uS (at half this length, 0.03 dB less S21).
XRpu y hg vss rhigh w=0.5u l=15u b=0
* Ccas: 6 pF AC ground for M2's gate (-j11 ohm); lna_bias's vcas leg gives the DC.
*       At 2 pF the gate's impedance cost a quarter of Re{Zin}.
XCcas vcas vss cap_cmim w=63.19u l=63.19u
.ends lna_core
