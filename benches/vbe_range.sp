* Vbe of every HBT and the PTAT share against temperature, nominal code
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.include tsense_bench.spice
.param vdd=3.0
.option method=gear reltol=1e-4

vsupply supply 0 dc {vdd}

* Q1 sits on ve, Q2 on va, and Q3 and Qd share vbcore; every emitter is on vss
.control
set wr_singlescale
set wr_vecnames
save v(xdut.ve) v(xdut.va) v(xdut.vr) v(xdut.vbcore)
dc temp 85 -20 -5
wrdata vbe_sweep.txt v(xdut.ve) v(xdut.va) v(xdut.vr) v(xdut.vbcore)
dc temp 27 27 1
wrdata vbe_27.txt v(xdut.ve) v(xdut.va) v(xdut.vr) v(xdut.vbcore)
let share = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * 300.15 * 2.0794415)
echo vbe_q1_27_v = $&v(xdut.ve)
echo vbe_q2_27_v = $&v(xdut.va)
echo vbe_q3_27_v = $&v(xdut.vbcore)
echo ptat_share_27 = $&share
.endc
.end
