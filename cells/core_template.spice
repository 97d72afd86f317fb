.subckt core vdd vss pg pc va vr ve vb qd iptat ibias

* MIRROR
* P2 and P4 are four units of w=2u l=32u each at about 0.7 V overdrive, which holds I(P4)/I(P2) to about 0.13 %
* sigma. P1 is sixteen such units, so Q2 runs at four times Ipt and can be 256 instances at the same unit
* current, which halves Q2's share of the area-ratio mismatch. Pd, P3 and P5 have the same W/L in less area
* because their own mismatch hardly reaches a reading.
xp1_1 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_2 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_3 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_4 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_5 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_6 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_7 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_8 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_9 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_10 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_11 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_12 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_13 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_14 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_15 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1_16 s1 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2_1 s2 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2_2 s2 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2_3 s2 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2_4 s2 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_1 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_2 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_3 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp4_4 s4 pg vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd_1 sd pg vdd vdd sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd_2 sd pg vdd vdd sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp3_1 s3 pg vdd vdd sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp3_2 s3 pg vdd vdd sg13_hv_pmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp5 s5 pg vdd vdd sg13_hv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Off rows at both ends of the P1, P2 and P4 block give every matched row a like neighbour.
xpoff_1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpoff_2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=32u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CASCODES
* The cascode gates sit one resistor drop below pg (in corebias), so every main device runs at Pd's own Vsd
* (about 0.85 V) and P4's current stays flat while iptat moves against va. P1's leg has four cascodes for its four
* times the current, so that every cascode runs at the same current density.
xpdc pg pc sd vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp1c_1 va pc s1 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp1c_2 va pc s1 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp1c_3 va pc s1 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp1c_4 va pc s1 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp2c vr pc s2 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp3c vb pc s3 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp4c iptat pc s4 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp5c ibias pc s5 vdd sg13_hv_pmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* HBT ARRAYS

.ends core
