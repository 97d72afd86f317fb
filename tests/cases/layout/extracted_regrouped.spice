* Flat extraction in which the two Q2 units were taken as one device of two emitters
.SUBCKT core vdd vss ve va vb qd
Q$1 ve ve vss vss npn13G2 we=70n le=900n Nx=1 m=2
Q$3 va va vss vss npn13G2 we=70n le=900n Nx=2
Q$5 vb vb vss vss npn13G2 we=70n le=900n Nx=1 m=2
Q$7 vss qd vss vss npn13G2 we=70n le=900n Nx=1 m=2
.ENDS core
