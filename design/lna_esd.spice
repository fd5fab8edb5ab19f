* lna_esd RF pad protection
.subckt lna_esd pad vdd vss

* ESD pair (kit, 2 kV HBM)
* DP: p+ in an n-well from the pad to vdd, takes a positive zap to the supply
XDP vdd pad vss diodevdd_2kv
* DN: n+ in the substrate from vss to the pad, takes a negative zap to ground
XDN vdd pad vss diodevss_2kv

* Pad capacitance estimate
* Cpad: 40 fF, until the pad is drawn and extracted. The kit's 80 um octagon on TopMetal2
*       alone is 5302 um2 at 3.233 aF/um2 and 265 um of edge at 31.2 aF/um to the
*       substrate (Magic's extraction rules): 25 fF; about 15 fF more is allowed for the
*       lead from the pad to the diodes and the core.
Cpad pad vss 40f
.ends lna_esd
