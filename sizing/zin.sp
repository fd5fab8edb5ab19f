* zin.sp: input impedance of the core at 2.44 GHz against the Ls coil

.include ../../design/coil.spice
.include ../../design/lna_core.spice
.include ../../design/lna_bias.spice
.include ../../design/lna_ota.spice
.include ../../design/lna_pdwake.spice
.include ../../design/lna_buf.spice
.include ../../design/lna_esd.spice
.include ../../design/package.spice

* Drive 1 A AC into lgo with Lg left out, so that v(lgo) = Zin at the pad. The four
* blocks are awake as in the top level. Ls is the coil written out (L and its Q = 15
* loss, so that they can be altered) in series with the vssrf downbonds. The buffer
* has its own supply, so that the current of vdd is the core's and the bias legs'.
* The pads and the return diodes sit as the top level places them, and the core's RF
* devices run at the model's default pre_layout=1, the signed setting.
iin 0 lgo dc 0 ac 1
xc lgo g src tank vcas lgon hg lpon vdd 0 lna_core
xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd 0 lna_bias
xota d5 sfr vsd vpm 0 vdd 0 lna_ota
xpd vdd 0 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd 0 lna_pdwake
xb tank vbs vddb vddb rfout vddb 0 lna_buf
rload rfout 0 50
xlt tank vdd coil l={lt_coil}
ls src sx 1n
rls sx vssrf 0.1
xret vssrf 0 downbonds_rf
xpadin lgo vdd vssrf lna_esd
xpadout rfout vddb 0 lna_esd
xdra vdd vssrf 0 diodevss_2kv
xdrb 0 vssrf 0 diodevdd_2kv
iref 0 iref 100u
vdd vdd 0 1.2
vddb vddb 0 1.2

.control
set num_threads=1
op
let idv = -i(vdd)
let id1 = 15*@n.xc.xm1a.nsg13_lv_nmos[ids]
echo ID1 $&id1
foreach lsv 0.1e-9 0.2e-9 0.4e-9 0.6e-9 0.8e-9 1.0e-9 1.1e-9 1.2e-9 1.4e-9 1.6e-9
  alter ls = $lsv
  let rv = 2*pi*2.44e9*$lsv/15
  alter rls = rv
  ac lin 1 2.44e9 2.44e9
  let zr = real(v(lgo))
  let zi = imag(v(lgo))
  echo ZIN $lsv $&zr $&zi
  destroy
end
.endc
.end
