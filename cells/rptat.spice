* rppd length 9.57u sets Rpt for Ipt = 2.00 uA at 27 C (tt, typical HBT and resistors)
.subckt rptat a b vss
xrh a n0 vss rhigh w=4u l=6.3u $ 18 times the area of a 1u by 1.4u unit of the same value, under a quarter of its mismatch
xrp1 n0 n1 vss rppd w=1u l=9.57u
xrp2 n1 n2 vss rppd w=1u l=9.57u
xrp3 n2 n3 vss rppd w=1u l=9.57u
xrp4 n3 n4 vss rppd w=1u l=9.57u
xrp5 n4 n5 vss rppd w=1u l=9.57u
xrp6 n5 n6 vss rppd w=1u l=9.57u
xrp7 n6 n7 vss rppd w=1u l=9.57u
xrp8 n7 n8 vss rppd w=1u l=9.57u
xrp9 n8 n9 vss rppd w=1u l=9.57u
xrp10 n9 b vss rppd w=1u l=9.57u
.ends rptat
