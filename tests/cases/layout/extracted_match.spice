* Flat extraction of the base core, devices of equal nets and Nx combined by multiplier
.SUBCKT core vdd vss ve va vb qd
Q$1 ve ve vss vss NPN13G2 we=70n le=900n Nx=1 m=2
Q$3 va va vss vss npn13G2 we=70n le=900n
+ Nx=1
Q$4 va va vss vss npn13G2 we=70n le=900n
+ Nx=1
Q$5 vb vb vss vss npn13G2 we=70n le=900n NX=1 m=2
Q$7 vss qd vss vss npn13G2 we=70n le=900n Nx=1 m=2
R$1 vr ve vss rppd w=0.5u l=10u
.ENDS core
