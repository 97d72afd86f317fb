* supply current of the settled state after a power-up
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.include tsense_bench.spice
.include reading.spice
.param vdd=3.3
.option method=gear reltol=1e-4
* Sparse 1.3 takes its pivot order from the first time point, with the supply at 0 V and every device off, and on
* the core of 669 npn13G2 that order made a slow_cold run at 85 C take over 12 minutes against 45 s with KLU.
.option klu
* With the default chgtol of 10 fC the step control stalled in an npn13G2 2 to 4 us into a 10 us ramp (timestep
* too small); a tighter abstol or vntol alone did not help, chgtol=0.1 aF let every ramp through.
.option chgtol=1e-16

vsupply supply 0 pwl(0 0 10u {vdd})

.tran 0.2u 400u 0 0.5u
.control
run
meas tran supply_current avg i(vsupply) from=300u to=400u
let ptat = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
let ptat_end = ptat[length(ptat) - 1]
if abs(ptat_end - 1) < 0.1
  let idd = -supply_current * 1e6
  echo idd_ua = $&idd
end
.endc
.end
