* Flat extraction of the base core, devices of equal nets and Nx combined by multiplier
.SUBCKT core vdd vss pg pc va vr ve vb qd
X0 vdd pg s1 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X1 s1 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X2 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X3 vdd pg s2 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X4 s4 pg vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X5 vdd pg s4 vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=32u pre_layout=0
X6 s1 pc va vdd sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
Q$1 ve ve vss vss NPN13G2 we=70n le=900n Nx=1 m=2
Q$3 va va vss vss npn13G2 we=70n le=900n
+ Nx=1
Q$4 va va vss vss npn13G2 we=70n le=900n
+ Nx=1
Q$5 vb vb vss vss npn13G2 we=70n le=900n NX=1 m=2
Q$7 vss qd vss vss npn13G2 we=70n le=900n Nx=1 m=2
Q$9 vss vss vss vss npn13G2 we=70n le=900n Nx=2
Q$10 vss vss vss vss npn13G2 we=70n le=900n Nx=2
R$1 vr ve vss rppd w=0.5u l=10u
.ENDS core
