* model buf_tran: compression of the buffer alone into 50 ohm, short transients
.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/awake.inc

* Buffer with its bias and power-down blocks; the tank driven about vdd
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadout rfout vdd vss lna_esd
Vtdc tank tone dc {vdd}
Vt tone 0 SIN(0 10m 2.44e9)
Rl rfout 0 50
.option klu

.control
* Take each tank amplitude (V) from its own operating point, as core_tran does;
* stop once the output has fallen 1.5 dB below its first level
let w = 2*pi*2.44e9
let tw = 9/2.44e9
set first = 1
foreach a @LEVELS@
  reset
  alter @vt[sin] = [ 0 $a 2.44e9 ]
  tran 4p 6.7n 3n
  let oi = v(rfout)*cos(w*time)
  let oq = v(rfout)*sin(w*time)
  meas tran oii integ oi from=3n to=6.68852n
  meas tran oqq integ oq from=3n to=6.68852n
  let vo = 2*sqrt(oii^2 + oqq^2)/tw
  echo "LEVEL $a $a 0 $&vo"
  let gout = vo/$a
  if $first = 1
    set gout0 = "$&gout"
    set first = 0
  end
  let done = gout lt 0.841*$gout0
  if done
    break
  end
  destroy
end
.endc
.end
