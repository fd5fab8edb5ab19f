* model model_tran: compression and two-tone intermodulation of the Verilog-A model
.include @PARAMS@
N1 rfin rfout 0 tabwakelna_fit

* Two tones from 50 ohm into a 50 ohm load
Vtone1 vsrc mid SIN(0 1m @F1@)
Vtone2 mid 0 SIN(0 0 @F2@)
Rs vsrc rfin 50
Rl rfout 0 50
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames

* Step one tone at 2.44 GHz as the transistor transients do
let w = 2*pi*2.44e9
let tw = 9/2.44e9
foreach p @LEVELS@
  reset
  let a = sqrt(8*50*1e-3*10^($p/10))
  alter @vtone1[sin] = [ 0 $&a 2.44e9 ]
  alter @vtone2[sin] = [ 0 0 @F2@ ]
  tran 2p 6.7n 3n
  let oi = v(rfout)*cos(w*time)
  let oq = v(rfout)*sin(w*time)
  meas tran oii integ oi from=3n to=6.68852n
  meas tran oqq integ oq from=3n to=6.68852n
  let vo = 2*sqrt(oii^2 + oqq^2)/tw
  echo "LEVEL $p $&a 0 $&vo"
  destroy
end

* Run the transistors' two tones at each level: settle, then one window of
* whole beats, written on a 2 ps grid
foreach p @TWO_TONE@
  reset
  let a = sqrt(8*50*1e-3*10^($p/10))
  alter @vtone1[sin] = [ 0 $&a @F1@ ]
  alter @vtone2[sin] = [ 0 $&a @F2@ ]
  tran 2p @TSTOP@ @TSTART@ 2p
  linearize v(rfout)
  wrdata two_tone_$p v(rfout)
  destroy all
end
.endc
.end
