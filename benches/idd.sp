* supply current of the settled state after a power-up, every code pin low or every pin high
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.include reading.spice
.param vdd=3.3
.option method=gear reltol=1e-4
* Sparse 1.3 takes its pivot order from the first time point, with the supply at 0 V and every device off, and on
* the core of 669 npn13G2 that order made a slow_cold run at 85 C take over 12 minutes against 45 s with KLU.
.option klu
* With the default chgtol of 10 fC the step control stalled in an npn13G2 2 to 4 us into a 10 us ramp (timestep
* too small); a tighter abstol or vntol alone did not help, chgtol=0.1 aF let every ramp through.
.option chgtol=1e-16

* pins_high=1 ties every code pin to the supply (code -1), the code whose pins draw the most
.param pins_high=0

* TOP AND ITS PINS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 2
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat tsense
vpins pins 0 pwl(0 0 10u {pins_high*vdd})
rtrim6 pins trim6 1k
rtrim5 pins trim5 1k
rtrim4 pins trim4 1k
rtrim3 pins trim3 1k
rtrim2 pins trim2 1k
rtrim1 pins trim1 1k
rtrim0 pins trim0 1k

* ADC SAMPLING LOAD
cvb vb 0 2p
cvptat vptat 0 2p

.tran 0.2u 400u 0 0.5u
.control
run
let supply = -(i(vsupply) + i(vpins))
meas tran supply_current avg supply from=300u to=400u
let ptat = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
let ptat_end = ptat[length(ptat) - 1]
if abs(ptat_end - 1) < 0.1
  let idd = supply_current * 1e6
  echo idd_ua = $&idd
end
.endc
.end
