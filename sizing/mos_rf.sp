* mos_rf.sp: sg13_lv_nmos (rfmode=1, L = 0.13 um) against gate bias at 2.44 GHz

.param wf=2u nfing=9 vds=0.55
* noise path: vsrc -- Rs (noiseless) -- Lx -- Cx -- gate; gate bias through 1 H
vsrc n1 0 dc 0 ac 1
rs n1 n2 50 noisy=0
lx n2 n3 1n
cx n3 g 1
lb g gb 1
vb gb 0 0.6
xm d g 0 0 sg13_lv_nmos w={wf*nfing} l=0.13u ng={nfing} rfmode=1
vmeas d dx 0
vd dx 0 {vds}
hout out 0 vmeas 1

* Print one line "ROW vgs id gm cgg_h21 ..." a bias point: drain current, gm, the
* short-circuit current gain at 2.44 GHz (for fT) and the input-referred noise voltage
* for five source impedances Zs = Rs + jXs, from which sizing/steps.py fits the noise
* parameters. The device is the unit cell of M1 and M2 (9 fingers of 2 um): rfmode=1
* adds a gate resistance offset (rgo = 40 ohm) to each instance whatever its fingers,
* so the input devices are parallel unit cells, and n cells have Sv/n, n*Si and the
* same correlation.
.control
set num_threads=1
foreach vg 0.45 0.475 0.50 0.525 0.55 0.5625 0.575 0.5875 0.60 0.6125 0.625 0.65 0.675 0.70 0.725 0.75 0.80 0.85 0.90
  alter vb dc = $vg
  op
  let idv = -i(vd)
  let gmv = @n.xm.nsg13_lv_nmos[gm]
  set id = "$&idv"
  set gm = "$&gmv"
  destroy
  * short-circuit current gain at 2.44 GHz: gate driven from vsrc through ~0 ohm,
  * drain current through vmeas
  alter rs = 1e-3
  alter lx = 1e-15
  alter cx = 1
  ac lin 1 2.44e9 2.44e9
  let h21 = abs(i(vmeas)/i(vsrc))
  set h21 = "$&h21"
  destroy
  * input-referred noise voltage for the five source impedances; Xs = w Lx - 1/(w Cx)
  * Zs0 = 50 + j(0) ohm
  alter rs = 50
  alter lx = 6.5227e-20
  alter cx = 1
  noise v(out) vsrc lin 1 2.44e9 2.44e9
  let vin = inoise_spectrum
  set n0 = "$&vin"
  destroy
  * Zs1 = 200 + j(0) ohm
  alter rs = 200
  alter lx = 6.5227e-20
  alter cx = 1
  noise v(out) vsrc lin 1 2.44e9 2.44e9
  let vin = inoise_spectrum
  set n1 = "$&vin"
  destroy
  * Zs2 = 50 + j(300) ohm
  alter rs = 50
  alter lx = 1.9568e-08
  alter cx = 1
  noise v(out) vsrc lin 1 2.44e9 2.44e9
  let vin = inoise_spectrum
  set n2 = "$&vin"
  destroy
  * Zs3 = 50 + j(-300) ohm
  alter rs = 50
  alter lx = 1e-15
  alter cx = 2.1742e-13
  noise v(out) vsrc lin 1 2.44e9 2.44e9
  let vin = inoise_spectrum
  set n3 = "$&vin"
  destroy
  * Zs4 = 200 + j(600) ohm
  alter rs = 200
  alter lx = 3.9136e-08
  alter cx = 1
  noise v(out) vsrc lin 1 2.44e9 2.44e9
  let vin = inoise_spectrum
  set n4 = "$&vin"
  destroy
  echo ROW $vg $id $gm $h21 $n0 $n1 $n2 $n3 $n4
end
.endc
.end
