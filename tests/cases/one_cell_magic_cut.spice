* Magic netlist of one cell, hand-written: two source strips, one drain strip
.subckt m1_pcell b s0 s1 d0 g
X0 d0 g s0 b sg13_lv_nmos ad=0.39p pd=2.39u as=0.7p ps=4.7u w=2u l=0.13u
X1 s1 g d0 b sg13_lv_nmos ad=0.39p pd=2.39u as=0.39p ps=2.39u w=2u l=0.13u
C0 g s0 1.5f
C1 s1 g 0.5f
C2 d0 g 0.25f
C3 d0 s0 2f
C4 s0 s1 7f
C5 g b 3f
C6 s1 b 0.1f
C7 d0 b 40a
