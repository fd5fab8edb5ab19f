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

* Two modes: high gain (lg_mode 0) at -30 and -35 dBm a tone, low gain (lg_mode 1)
* 10 dB higher, where its products at the output lie within 3 dB of the high-gain
* run's (0.7 to 2.9 dB below them at the five corners in the CI run of db26c29).
* Run each level from the operating point: reset first, because an operating point
* taken after a transient is wrong with the coupled vssrf downbonds. The tones start
* at zero phase and the window opens 20 ns later, after the start transient of the DC
* blocks and the bias filters: at tt a window from 5 ns read the IIP3 0.06 dB off one
* from 50 ns, and at ss_cold one from 20 ns reads 0.02 dB off one from 60 ns. The
* 100 ns window holds whole cycles of both tones and both products. Steps of 5 ps
* moved the IIP3 by 0.006 dB at tt.
foreach m 0 1
  alterparam lg_mode = $m
  if $m = 0
    set levels = ( -30 -35 )
  else
    set levels = ( -20 -25 )
  end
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
      set p$m$tags[$k]$names[$j] = "$&pdbm"
    end
    destroy all
  end
end

* Input IP3 at the higher level: the weaker tone against the stronger product; the
* products' slope against the level 5 dB lower must be 3 +- 0.2 dB/dB, that is the
* two levels' IIP3 within 0.5 dB of each other
let fund = ($p0af1 + $p0af2 - abs($p0af1 - $p0af2))/2
let im3 = ($p0alo + $p0ahi + abs($p0alo - $p0ahi))/2
let iip3 = -30 + (fund - im3)/2
let gain = fund + 30
let slope_lo = ($p0alo - $p0blo)/5
let slope_hi = ($p0ahi - $p0bhi)/5
let fund_b = ($p0bf1 + $p0bf2 - abs($p0bf1 - $p0bf2))/2
let im3_b = ($p0blo + $p0bhi + abs($p0blo - $p0bhi))/2
let iip3_b = -35 + (fund_b - im3_b)/2
echo "iip3_dbm = $&iip3"
echo "gain_db = $&gain"
echo "p_f1_dbm = $p0af1"
echo "p_f2_dbm = $p0af2"
echo "p_im3_lo_dbm = $p0alo"
echo "p_im3_hi_dbm = $p0ahi"
echo "im3_slope_lo = $&slope_lo"
echo "im3_slope_hi = $&slope_hi"
echo "iip3_35_dbm = $&iip3_b"

let lg_fund = ($p1af1 + $p1af2 - abs($p1af1 - $p1af2))/2
let lg_im3 = ($p1alo + $p1ahi + abs($p1alo - $p1ahi))/2
let lg_iip3 = -20 + (lg_fund - lg_im3)/2
let lg_gain = lg_fund + 20
let lg_slope_lo = ($p1alo - $p1blo)/5
let lg_slope_hi = ($p1ahi - $p1bhi)/5
echo "lg_iip3_dbm = $&lg_iip3"
echo "lg_gain_db = $&lg_gain"
echo "lg_p_im3_lo_dbm = $p1alo"
echo "lg_p_im3_hi_dbm = $p1ahi"
echo "lg_im3_slope_lo = $&lg_slope_lo"
echo "lg_im3_slope_hi = $&lg_slope_hi"
if abs(slope_lo - 3) > 0.2 | abs(slope_hi - 3) > 0.2
  echo "error: third-order slope $&slope_lo (lower) and $&slope_hi (upper) against 3 +- 0.2"
  quit 1
end
if abs(lg_slope_lo - 3) > 0.2 | abs(lg_slope_hi - 3) > 0.2
  echo "error: low-gain third-order slope $&lg_slope_lo (lower) and $&lg_slope_hi (upper) against 3 +- 0.2"
  quit 1
end
.endc
.end
