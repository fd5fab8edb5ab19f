* tabwakelna: duty-cycled 2.44 GHz LNA, top level.
* Ports: rfin rfout iref on pre vdd vss
*   rfin  - antenna side, 50 ohm          rfout - to the interstage filter's 50 ohm port
*   iref  - 100 uA reference, off in sleep  on, pre - from the sequencer lna_seq
* The four leaf blocks and the three coils (lumped, Q = 15, not drawn).
* Coil values trace to `make sizing` (steps 3 and 4) and the tank trim on the sp bench.
* Needs design/coil.spice; the signoff command supplies the leaf blocks.
.subckt tabwakelna rfin rfout iref on pre vdd vss
* Lg: 8.40 nH gate coil, cancels Im{Zin} behind Cdc (sizing step 4); 8.6 ohm of loss
XLg rfin lgo coil l=8.40n
* Ls: 0.65 nH source degeneration, Re{Zin} = 50 ohm with Lg's loss (sizing step 3)
XLs src vss coil l=0.65n
* LT: 2 nH tank coil; Rp = 460 ohm at Q = 15, loaded by Rt in the core
XLT tank vdd coil l=2n
Xcore lgo g src tank vcas vdd vss lna_core
Xbias iref vbd vbf g vsd vbs vdd vss lna_bias
Xpd on pre vbd vbf g vsd vbs vcas vdd vss lna_pdwake
Xbuf tank vbs on rfout vdd vss lna_buf
.ends tabwakelna
