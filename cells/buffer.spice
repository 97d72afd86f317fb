.subckt buffer vdd vss inp inn out ibias

* BIAS
xbias_sink pbias ibias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half an ibias unit, 1 uA
xbias_diode pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail tail pbias vdd vdd sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 uA
xload out pbias vdd vdd sg13_hv_pmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 6 uA, pulls the output back up after the sampling capacitor is switched on

* INPUT PAIR
* Wide and short, so the pair runs in weak inversion. Its gm divides the mirror's share of the offset, and for its
* area it holds less gate charge to kick back into the high-impedance trim tap when the output steps. Each side is
* six 15/2 instances (90/2, 180 um2, 0.47 mV offset sigma for the pair from the kit's mismatch figure). Its slew
* is the tail current over the Miller capacitor, about 0.70 V/us at slow_cold, which takes about 0.85 us of the
* sampling settle there.
xpair_inn1 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inn2 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inn3 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inn4 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inn5 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inn6 mirror inn tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u

xpair_inp1 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inp2 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inp3 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inp4 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inp5 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xpair_inp6 first inp tail vdd sg13_hv_pmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u

* LOAD MIRROR
* Long for offset, and narrow so that the mirror pole (about 2 MHz) does not slow the settling
* The kit's mismatch figure gives 1.11 mV a device, 0.50 mV at the input through the gm ratio of mirror to pair
* (5.7/18), so pair and mirror predict 0.69 mV against 0.54 mV measured at tt.
xmirror_diode mirror mirror vss vss sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmirror_out first mirror vss vss sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT STAGE
xdriver out first vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ near weak inversion for the most gm at 6 uA

* COMPENSATION
* The zero sits below the output pole with the sampling capacitor switched in. A larger resistor raises the phase
* margin at 3 pF but leaves a slow doublet that lengthens the settling.
xnull first zero vss rhigh w=0.5u l=15u $ about 49 kOhm
xmiller zero out cap_cmim w=31.3u l=31.3u $ 1.47 pF against the pair's gm for about 2 MHz

.ends buffer
