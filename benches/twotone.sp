* twotone: input IP3 of tabwakelna from two tones at 2.44 and 2.45 GHz, transistors
.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf

* Two tones in series from 50 ohm into a 50 ohm load
Vtone1 src mid SIN(0 20m 2.44e9)
Vtone2 mid 0 SIN(0 20m 2.45e9)
Rs src rfin 50
Rl rfout 0 50
.save v(rfout)

* Integrate by the trapezoidal rule at steps of 10 ps at most, since gear damps and
* detunes the input network and the tank
.option klu method=trap reltol=1e-4
.control
set freqs = ( 2.43e9 2.44e9 2.45e9 2.46e9 )
set names = ( lo f1 f2 hi )
set tags = ( a b )
set levels = ( -30 -35 )

* Run each level from the operating point: reset first, because an operating point
* taken after a transient is wrong with the coupled vssrf downbonds. The tones start
* at zero phase and the window opens 20 ns later, after the start transient of the DC
* blocks and the bias filters: at tt a window from 5 ns read the IIP3 0.06 dB off one
* from 50 ns, and at ss_cold one from 20 ns reads 0.02 dB off one from 60 ns. The
* 100 ns window holds whole cycles of both tones and both products. Steps of 5 ps
* moved the IIP3 by 0.006 dB at tt.
foreach k 1 2
  reset
  let a = sqrt(8*50*1e-3*10^($levels[$k]/10))
  alter @vtone1[sin] = [ 0 $&a 2.44e9 ]
  alter @vtone2[sin] = [ 0 $&a 2.45e9 ]
  tran 10p 120n 19.9n 10p

  * Check that the run covers the window, since meas clips it to the run silently
  let tfirst = time[0]
  let tlast = time[length(time) - 1]
  if tfirst > 20n | tlast < 120n - 1f
    echo "error: the run at $levels[$k] dBm covers $&tfirst to $&tlast s, not the window"
    quit 1
  end

  * Take each line by I/Q into the load (dBm), zeroing first so that a failed
  * measure cannot pass on an old value
  foreach j 1 2 3 4
    let ci = v(rfout)*cos(2*pi*$freqs[$j]*time)
    let cq = v(rfout)*sin(2*pi*$freqs[$j]*time)
    let ii = 0
    let qq = 0
    meas tran ii integ ci from=20n to=120n
    meas tran qq integ cq from=20n to=120n
    if ii = 0 | qq = 0
      echo "error: the line at $freqs[$j] Hz was not measured at $levels[$k] dBm"
      quit 1
    end
    let amp = 2*sqrt(ii^2 + qq^2)/100n
    let pdbm = 10*log10(amp^2/(2*50)/1e-3)
    set p$tags[$k]$names[$j] = "$&pdbm"
  end
  destroy all
end

* Input IP3 at -30 dBm a tone: the weaker tone against the stronger product
let fund = ($paf1 + $paf2 - abs($paf1 - $paf2))/2
let im3 = ($palo + $pahi + abs($palo - $pahi))/2
let iip3 = -30 + (fund - im3)/2
let gain = fund + 30
echo "iip3_dbm = $&iip3"
echo "gain_db = $&gain"
echo "p_f1_dbm = $paf1"
echo "p_f2_dbm = $paf2"
echo "p_im3_lo_dbm = $palo"
echo "p_im3_hi_dbm = $pahi"

* Check the products' slope against the -35 dBm run: 3 +- 0.2 dB/dB, that is the
* two levels' IIP3 within 0.5 dB of each other
let slope_lo = ($palo - $pblo)/5
let slope_hi = ($pahi - $pbhi)/5
let fund_b = ($pbf1 + $pbf2 - abs($pbf1 - $pbf2))/2
let im3_b = ($pblo + $pbhi + abs($pblo - $pbhi))/2
let iip3_b = -35 + (fund_b - im3_b)/2
echo "im3_slope_lo = $&slope_lo"
echo "im3_slope_hi = $&slope_hi"
echo "iip3_35_dbm = $&iip3_b"
if abs(slope_lo - 3) > 0.2 | abs(slope_hi - 3) > 0.2
  echo "error: third-order slope $&slope_lo (lower) and $&slope_hi (upper) against 3 +- 0.2"
  quit 1
end
.endc
.end
