.subckt ota vdd vss inp inn out ibias

* TAIL BIAS
xbias pbias ibias vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same unit as the core's ibias diode, 2 uA
xbiasdiode1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units against one in the tail
xbiasdiode2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail tail pbias vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA

* INPUT PAIR
* Each side is 22 separate instances so that every one draws its own mismatch (2200 um2 a side, 4.5 mV um gives
* 0.096 mV a side). With 24 a side the operating point of the broken PTAT loop at tt failed gmin and source stepping
* on the extracted core, while 22 and 26 converged at every corner. The wells sit at vdd on purpose, because the
* body effect lifts the tail to about 1.8 V and so keeps the gain above 65 dB for out up to 1.5 V.
xinp1 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ weak inversion, gm/Id about 23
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
xinp13 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp14 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp15 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp16 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp17 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp18 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp19 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp20 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp21 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinp22 mirror inp tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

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
xinn13 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn14 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn15 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn16 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn17 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn18 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn19 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn20 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn21 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn22 out inn tail vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR LOAD
* Each side is two separate series stacks of 12 (W/L 2/12 overall, 2400 um2) to put 0.5 uA in strong inversion
* within the model's 10 um length limit. The top device of a stack runs weakest and weighs most in the offset, about
* 0.031 of its own threshold against 0.008 for the bottom one. The mirror sits at 0.83 V, 54 mV below the running
* ng, for +9 uV of systematic offset at tt. A longer or narrower stack would center it, but its gate load pulls the
* mirror pole toward the core loop's crossover and costs phase margin at fast_hot.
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
xmirror13 mirror mirror mirror_13 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror14 mirror_13 mirror mirror_14 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror15 mirror_14 mirror mirror_15 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror16 mirror_15 mirror mirror_16 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror17 mirror_16 mirror mirror_17 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror18 mirror_17 mirror mirror_18 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror19 mirror_18 mirror mirror_19 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror20 mirror_19 mirror mirror_20 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror21 mirror_20 mirror mirror_21 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror22 mirror_21 mirror mirror_22 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror23 mirror_22 mirror mirror_23 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror24 mirror_23 mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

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
xload13 out mirror load_13 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload14 load_13 mirror load_14 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload15 load_14 mirror load_15 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload16 load_15 mirror load_16 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload17 load_16 mirror load_17 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload18 load_17 mirror load_18 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload19 load_18 mirror load_19 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload20 load_19 mirror load_20 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload21 load_20 mirror load_21 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload22 load_21 mirror load_22 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload23 load_22 mirror load_23 vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload24 load_23 mirror vss vss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* WIRE LOADS
xwire_inp inp vss cparasitic c=30f
xwire_inn inn vss cparasitic c=30f
xwire_tail tail vss cparasitic c=40f
xwire_mirror mirror vss cparasitic c=50f
xwire_out out vss cparasitic c=40f

.ends ota
