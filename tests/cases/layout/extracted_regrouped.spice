* Flat extraction in which the two Q2 units were taken as one device of two emitters
.SUBCKT core vdd vss pg pc va vr ve vb qd
X0 vdd pg s1 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X1 s1 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X2 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X3 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X4 s4 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X5 vdd pg s4 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X6 s1 pc va vdd sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
Q$1 ve ve vss vss npn13G2 we=70n le=900n Nx=1
Q$2 ve ve vss vss npn13G2 we=70n le=900n Nx=1
Q$3 va va vss vss npn13G2 we=70n le=900n Nx=2
Q$5 vb vb vss vss npn13G2 we=70n le=900n Nx=1
Q$6 vb vb vss vss npn13G2 we=70n le=900n Nx=1
Q$7 vss qd vss vss npn13G2 we=70n le=900n Nx=1
Q$8 vss qd vss vss npn13G2 we=70n le=900n Nx=1
Q$9 vss vss vss vss npn13G2 we=70n le=900n Nx=2
Q$10 vss vss vss vss npn13G2 we=70n le=900n Nx=2
.ENDS core
