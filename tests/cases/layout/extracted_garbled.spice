* Flat extraction in which one device line lost two of its nodes
.SUBCKT core vdd vss ve va vb qd
Q$1 ve ve vss vss npn13G2 we=70n le=900n Nx=1 m=2
Q$3 va npn13G2 we=70n le=900n Nx=1 m=2
.ENDS core
