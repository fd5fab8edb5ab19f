* zin.sp: input impedance of the drawn core at 2.44 GHz against Ls.
* Steps 3 and 4 of the sizing, on the design's own netlists: lna_core (M1 and
* Cex from steps 1 and 2, Cdc, the cascode, the tank's CT and Rt) loaded by
* lna_buf, with LT as a coil, Ls as a coil of Q = 15 (alter-able here: L and its
* series R written out), and the bias as ideal sources through Rb = 5 kohm.
* A 1 A AC current into `lgo` makes v(lgo) = Zin behind Cdc; the core current is
* the current of `vdd` (the follower has its own supply here). sizing/steps.py
* reads the "ZIN ls re im" lines and takes Lg = -Im{Zin}/w.

.include params.inc
.include ../../design/coil.spice
.include ../../design/lna_core.spice
.include ../../design/lna_buf.spice
iin 0 lgo dc 0 ac 1
xc lgo g src tank vcas vdd 0 lna_core
xb tank vbs vddb rfout vddb 0 lna_buf
rload rfout 0 50
xlt tank vdd coil l=2n
ls src sx 1n
rls sx 0 0.1
vgb gb 0 {vgs}
rb gb g 5k
vsb vbs 0 0.45
vcas vcas 0 1.2
vdd vdd 0 1.2
vddb vddb 0 1.2

.control
set num_threads=1
op
let idv = -i(vdd)
echo ID1 $&idv
foreach lsv 0.1e-9 0.2e-9 0.3e-9 0.4e-9 0.5e-9 0.6e-9 0.7e-9 0.8e-9 1.0e-9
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
