* model buf_ac: gain and output impedance of the buffer alone into 50 ohm
.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/awake.inc

* Buffer with its bias and power-down blocks; the tank held at vdd by a source
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadout rfout vdd vss lna_esd
Vt tank 0 dc {vdd} ac 1

* 50 ohm load, and a test current into the output, off in the first sweep
Rl rfout 0 50
Iout 0 rfout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Print the supply current
op
let i_vdd_ma = -1e3*i(vdd)
echo "i_vdd_ma = $&i_vdd_ma"

* Sweep the tank: gain to the output
ac lin 31 2.3e9 2.6e9
wrdata buf_gain.dat v(rfout) v(xbuf.sfo)

* Sweep the test current with the tank quiet: output impedance
alter @vt[acmag] = 0
alter @iout[acmag] = 1
ac lin 31 2.3e9 2.6e9
wrdata buf_zout.dat v(rfout) v(xbuf.sfo)
.endc
.end
