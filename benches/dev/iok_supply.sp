* iok_supply: supply current of lna_bias in sleep and awake (development bench)

.include design/coil.spice
.include design/package.spice

* The top level as design/tabwakelna.spice wires it, with lna_bias fed through Vbias so
* that its own supply current can be read
Vdd vdd 0 {vdd}
Vbias vdd vddb 0
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}
Xcore lgo g src tank vcas lgon hg lpon vdd 0 lna_core
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vddb 0 lna_bias
Xota d5 sfr vsd vpm pre vdd 0 lna_ota
Xpd on pre lg lp vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd 0 lna_pdwake
Xbuf tank vbs on hpon rfout vdd 0 lna_buf
Xpadin lgo vdd vssrf lna_esd
Xpadout rfout vdd 0 lna_esd
XDRA vdd vssrf 0 diodevss_2kv
XDRB 0 vssrf 0 diodevdd_2kv
Xret vssrf 0 downbonds_rf
Rs rfin 0 50
Rl rfout 0 50

* The core's RF cells at the signed model setting (design/tabwakelna.spice)
.param core_pre_layout=1

* Asleep at first: on, pre, lg and lp low, reference off through its 1 Mohm || 1 pF
Von on_d 0 0
Ron on_d on 1k
Vpre pre_d 0 0
Rpre pre_d pre 1k
Rlg lg 0 1k
Vlp lp_d 0 0
Rlp lp_d lp 1k
Iref 0 iref 0
Rref iref 0 1meg
Cref iref 0 1p

.control
* Sleep
op
let i_sleep = 1e6*i(vbias)
echo "i_bias_sleep_ua = $&i_sleep"
let vbd_sleep = 1e3*v(vbd)
echo "vbd_sleep_mv = $&vbd_sleep"
echo "iok_sleep_v = $&v(iok)"

* Awake at high power, reference on
alter iref dc = 100u
alter von dc = $&v(vdd)
op
let i_hp = 1e6*i(vbias)
echo "i_bias_hp_ua = $&i_hp"
echo "iok_hp_v = $&v(iok)"

* Awake at low power
alter vlp dc = $&v(vdd)
op
let i_lp = 1e6*i(vbias)
echo "i_bias_lp_ua = $&i_lp"
echo "iok_lp_v = $&v(iok)"
.endc
.end
