* p1db: input 1 dB compression of tabwakelna
.include benches/awake.inc

* Ideal supply; the vssrf downbonds are part of Ls
Vdd vdd 0 {vdd}
Vss vss 0 0
Xret vssrf 0 downbonds_rf
Vtone src 0 SIN(0 6.3246m 2.44e9)
Rs src rfin 50
Rl rfout 0 50
.option klu reltol=1e-4
.control

* Step the tone from -40 to 0 dBm available, one short transient a level. The
* fundamental is taken by I/Q over nine whole cycles into the 50 ohm load, the gain
* at -40 dBm is the small-signal gain, and ip1db_dbm is interpolated where the gain
* has fallen 1 dB below it.
let w = 2*pi*2.44e9
let tw = 9/2.44e9
set g0 = 0
set pprev = 0
set gprev = 0
set found = 0
set first = 1
foreach p -40 -30 -25 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  * Reset before each level, then set the tone. Without it, an operating point taken
  * after a transient is wrong with the coupled vssrf downbonds (core current 2.5 mA
  * instead of 4.3 mA at tt) and the level reads 0.4 dB low. Reset undoes the alter.
  reset
  let a = sqrt(8*50*1e-3*10^($p/10))
  alter @vtone[sin] = [ 0 $&a 2.44e9 ]
  * Start the window at 3 ns: the tone's start-up through the input network
  * still reads 0.2 dB low at 1 ns and 0.003 dB at 3 ns.
  tran 2p 6.7n 3n
  let ci = v(rfout)*cos(w*time)
  let sq = v(rfout)*sin(w*time)
  meas tran ii integ ci from=3n to=6.68852n
  meas tran qq integ sq from=3n to=6.68852n
  let g = 20*log10(2*(2*sqrt(ii^2+qq^2)/tw)/a)
  echo P1DB $p $&g
  if $first = 1
    set g0 = "$&g"
    set first = 0
  end
  let comp = $g0 - g
  if comp >= 1
    if $found = 0
      * interpolate the 1 dB point between the previous level and this one
      let cprev = $g0 - $gprev
      let pin1 = $pprev + ($p - $pprev)*(1 - cprev)/(comp - cprev)
      echo "ip1db_dbm = $&pin1"
      echo "gain_ss_db = $g0"
      set found = 1
    end
  end
  set pprev = "$p"
  set gprev = "$&g"
  destroy
end
if $found = 0
  echo "error: the gain did not fall 1 dB by 0 dBm"
  quit 1
end
.endc
.end
