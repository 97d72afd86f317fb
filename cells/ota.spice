.subckt ota vdd vss inp inn out ibias

* TAIL BIAS
xbias pbias ibias vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit as the core's ibias diode, 2 uA
xbiasdiode1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units against one in the tail
xbiasdiode2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail tail pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA

* INPUT PAIR
* Each side is 12 separate instances so that every one draws its own mismatch (1200 um2 a side, 4.5 mV um gives
* 0.13 mV a side). The wells sit at vdd on purpose, because the body effect lifts the tail to about 1.8 V and so
* keeps the gain above 65 dB for out up to 1.5 V.
xinp1 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion, gm/Id about 20
xinp2 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp3 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp4 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp5 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp6 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp7 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp8 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp9 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp10 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp11 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp12 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xinn1 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn2 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn3 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn4 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn5 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn6 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn7 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn8 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn9 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn10 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn11 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn12 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR LOAD
* Each side is a series stack of 12 (W/L 1/12 overall, 1200 um2) to put 0.5 uA in strong inversion within the
* model's 10 um length limit. The top device of a stack runs weakest and weighs most in the offset, about 0.06 of
* its own threshold against 0.014 for the bottom one.
xmirror1 mirror mirror mirror_1 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ diode side
xmirror2 mirror_1 mirror mirror_2 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror3 mirror_2 mirror mirror_3 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror4 mirror_3 mirror mirror_4 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror5 mirror_4 mirror mirror_5 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror6 mirror_5 mirror mirror_6 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror7 mirror_6 mirror mirror_7 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror8 mirror_7 mirror mirror_8 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror9 mirror_8 mirror mirror_9 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror10 mirror_9 mirror mirror_10 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror11 mirror_10 mirror mirror_11 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror12 mirror_11 mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xload1 out mirror load_1 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ output side
xload2 load_1 mirror load_2 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload3 load_2 mirror load_3 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload4 load_3 mirror load_4 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload5 load_4 mirror load_5 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload6 load_5 mirror load_6 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload7 load_6 mirror load_7 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload8 load_7 mirror load_8 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload9 load_8 mirror load_9 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload10 load_9 mirror load_10 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload11 load_10 mirror load_11 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload12 load_11 mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
xwire_inp inp vss cparasitic c=15f
xwire_inn inn vss cparasitic c=15f
xwire_tail tail vss cparasitic c=20f
xwire_mirror mirror vss cparasitic c=25f
xwire_out out vss cparasitic c=20f

.ends ota
