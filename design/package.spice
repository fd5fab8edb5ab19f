* Package model of tabwakelna

* One pin wire
.subckt bondwire a b l=1n r=0.1
L1 a m {l}
R1 m b {r}
.ends bondwire

* Two parallel downbonds from the vss pads to the exposed paddle, 0.5 mm each:
* 0.5 nH * (1 + k) / 2 = 0.33 nH
.subckt downbonds_vss a b l=0.5n r=0.05 k=0.3
L1 a m1 {l}
L2 a m2 {l}
K12 L1 L2 {k}
R1 m1 b {r}
R2 m2 b {r}
.ends downbonds_vss

* Four parallel downbonds from the vssrf pads to the exposed paddle, 0.5 mm each.
* Neighbouring wires couple (k = 0.3), so the four give 0.5 nH * (1 + 3k) / 4 = 0.24 nH
* rather than 0.125 nH; they are part of the source degeneration Ls.
.subckt downbonds_rf a b l=0.5n r=0.05 k=0.3
L1 a m1 {l}
L2 a m2 {l}
L3 a m3 {l}
L4 a m4 {l}
K12 L1 L2 {k}
K13 L1 L3 {k}
K14 L1 L4 {k}
K23 L2 L3 {k}
K24 L2 L4 {k}
K34 L3 L4 {k}
R1 m1 b {r}
R2 m2 b {r}
R3 m3 b {r}
R4 m4 b {r}
.ends downbonds_rf
