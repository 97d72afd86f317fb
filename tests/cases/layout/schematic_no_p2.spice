* Schematic of the base core without P2
.subckt core vdd vss pg pc va vr ve vb qd
xp1_1 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_2 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_1 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_2 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1c va pc s1 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xq1_1 ve ve vss vss npn13G2 Nx=1
xq1_2 ve ve vss vss npn13G2 Nx=1
xq2_1 va va vss vss npn13G2 Nx=1
xq2_2 va va vss vss npn13G2 Nx=1
xq3_1 vb vb vss vss npn13G2 Nx=1
xq3_2 vb vb vss vss npn13G2 Nx=1
xqd_1 vss qd vss vss npn13G2 Nx=1 selft=0 $ saturated
xqd_2 vss qd vss vss npn13G2 Nx=1 selft=0
xd_1 vss vss vss vss npn13G2 Nx=2
xd_2 vss vss vss vss npn13G2 Nx=2
xrpt vr ve vss rppd w=0.5u l=10u
.ends core
