* model buf_two: two-tone intermodulation of the buffer alone into 50 ohm
.include @HEADER@
.include @NETLIST@
.include @ROOT@/model/awake.inc

* Buffer with its bias and power-down blocks; two tones at the tank about vdd
Xbias iref vbd vbf g vsd vbs vcas d5 sfr vpm lpon iok vdd vss lna_bias
Xota d5 sfr vsd vpm pre vdd vss lna_ota
Xpd on pre 0 0 vbd vbf g vsd vbs vcas d5 lgon hg lpon hpon vdd vss lna_pdwake
Xbuf tank vbs on hpon rfout vdd vss lna_buf
Xpadout rfout vdd vss lna_esd
Vtdc tank tone1 dc {vdd}
Vtone1 tone1 tone2 SIN(0 @LEVEL@ @F1@)
Vtone2 tone2 0 SIN(0 @LEVEL@ @F2@)
Rl rfout 0 50
.option klu

.control
set wr_singlescale
set wr_vecnames

* Settle, then run one window of whole beats, written on a 4 ps grid
tran 4p @TSTOP@ @TSTART@ 4p
linearize v(rfout)
wrdata buf_two.dat v(rfout)
.endc
.end
