* Schematic of the base core: two npn13G2 units per matched group
.subckt core vdd vss ve va vb qd
xq1_1 ve ve vss vss npn13G2 Nx=1
xq1_2 ve ve vss vss npn13G2 Nx=1
xq2_1 va va vss vss npn13G2 Nx=1
xq2_2 va va vss vss npn13G2 Nx=1
xq3_1 vb vb vss vss npn13G2 Nx=1
xq3_2 vb vb vss vss npn13G2 Nx=1
xqd_1 vss qd vss vss npn13G2 Nx=1 selft=0 $ saturated
xqd_2 vss qd vss vss npn13G2 Nx=1 selft=0
xrpt vr ve vss rppd w=0.5u l=10u
.ends core
