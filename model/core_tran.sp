* model core_tran: compression of the core and of the whole chain, short transients
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/coil.spice
.include @ROOT@/design/tabwakelna.spice
.include @ROOT@/design/package.spice
.include @ROOT@/model/awake.inc

* Blocks, wired as the top level wires them
XLg rfin lgo coil l={lg_coil}
XLs src vssrf coil l={ls_coil}
XLT tank vdd coil l={lt_coil}
Xcore lgo g src tank vcas lgon hg lpon vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadin lgo vdd vssrf lna_esd
Xpadout rfout vdd vss lna_esd
XDRA vdd vssrf vss diodevss_2kv
XDRB vss vssrf vss diodevdd_2kv
Xret vssrf 0 downbonds_rf

* 2.44 GHz tone from 50 ohm into a 50 ohm load
Vtone vsrc 0 SIN(0 6.3246m 2.44e9)
Rs vsrc rfin 50
Rl rfout 0 50
.option klu

.control
* Take each level from its own operating point: 3 ns to start, then nine whole
* cycles, the fundamentals of the tank and the output by I/Q integration. Stop
* once both have fallen 1.5 dB below their first level.
let w = 2*pi*2.44e9
let tw = 9/2.44e9
set first = 1
foreach p @LEVELS@
  reset
  let a = sqrt(8*50*1e-3*10^($p/10))
  alter @vtone[sin] = [ 0 $&a 2.44e9 ]
  tran 4p 6.7n 3n
  let ti = v(tank)*cos(w*time)
  let tq = v(tank)*sin(w*time)
  let oi = v(rfout)*cos(w*time)
  let oq = v(rfout)*sin(w*time)
  meas tran tii integ ti from=3n to=6.68852n
  meas tran tqq integ tq from=3n to=6.68852n
  meas tran oii integ oi from=3n to=6.68852n
  meas tran oqq integ oq from=3n to=6.68852n
  let vt = 2*sqrt(tii^2 + tqq^2)/tw
  let vo = 2*sqrt(oii^2 + oqq^2)/tw
  echo "LEVEL $p $&a $&vt $&vo"
  let gtank = vt/a
  let gout = vo/a
  if $first = 1
    set gtank0 = "$&gtank"
    set gout0 = "$&gout"
    set first = 0
  end
  let done = (gtank lt 0.841*$gtank0) and (gout lt 0.841*$gout0)
  if done
    break
  end
  destroy
end
.endc
.end
