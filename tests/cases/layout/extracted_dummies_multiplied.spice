* Flat extraction with the two dummies on one line of m=2
.subckt core vdd vss pg pc va vr ve vb qd
X0 vdd pg s1 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X1 s1 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X2 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X3 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X4 s4 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X5 vdd pg s4 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X6 s1 pc va vdd sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X7 ve ve vss vss npn13g2 nx=1
X8 ve ve vss vss npn13g2 nx=1
X9 va va vss vss npn13g2 nx=1
X10 va va vss vss npn13g2 nx=1
X11 vb vb vss vss npn13g2 nx=1
X12 vb vb vss vss npn13g2 nx=1
X13 vss qd vss vss npn13g2 nx=1
X14 vss qd vss vss npn13g2 nx=1
X15 vss vss vss vss npn13g2 nx=2 m=2
Cw0 pg vdd 1.2e-15
Cw1 ve vss 3.4e-14
.ends core
