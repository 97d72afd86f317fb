* Flat extraction without any HBT
.SUBCKT core vdd vss ve va vb qd
R$1 vr ve vss rppd w=0.5u l=10u
.ENDS core
