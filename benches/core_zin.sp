* core_zin: input impedance of lna_core behind Cdc at 2.44 GHz
.include design/coil.spice
.include design/package.spice

* Core with the coils of the top level, its vssrf downbonds and the buffer as load
Xcore lgo g src tank vcas lgon hg lpon vdd vss lna_core
XLs src vssrf coil l={ls_coil}
Xret vssrf vss downbonds_rf
XLT tank vdd coil l={lt_coil}
* the input capacitance of lna_buf at 2.44 GHz, tt
Cload tank vss 0.33p

* Ideal supplies and the core leg of the bias mirror as lna_bias holds it: M3 under its
* cascode, both with M1's and M2's fingers at their densities, M3's source on its share of
* Rsrc, and vcas from an M2 finger over 7.5 kohm at 33 uA
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref 0 vbd 100u
XMC3 vbd vcas d3 vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XM3 d3 vbd s3 vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Rs3 s3 vss 55.8
Icas 0 vcas 33u
XMCB vcas vcas scb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDB scb vss vss rppd w=0.5u l=14.5u b=0
Cbd vbd 0 100p
Rb vbd g 10k

* Test current into lgo, so that v(lgo) is Zin; the 1 Gohm gives lgo a DC path
Iin 0 lgo dc 0 ac 1
Rdc lgo 0 1g

* Gain mode: the low-gain switch's gate and the pull-up's far end, as lna_pdwake drives
* them awake: high gain (lg_mode 0) or low gain (lg_mode 1)
.param lg_mode=0
Vlgon lgon 0 {lg_mode*vdd}
Vhg hg 0 {(1-lg_mode)*vdd}

* Power mode: the tank's Rlp bypass closed (high power)
Vlpon lpon 0 0

.control
op
let id_core_ma = -1e3*i(vdd)
echo "id_core_ma = $&id_core_ma"
ac lin 1 2.44e9 2.44e9
let rin = real(v(lgo))
let xin = imag(v(lgo))
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"

* The same at low gain
alterparam lg_mode=1
reset
op
ac lin 1 2.44e9 2.44e9
let lg_rin = real(v(lgo))
let lg_xin = imag(v(lgo))
echo "lg_rin_ohm = $&lg_rin"
echo "lg_xin_ohm = $&lg_xin"
.endc
.end
