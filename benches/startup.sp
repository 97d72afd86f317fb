* power-up of the whole circuit: reading settle time and largest npn13G2 Vce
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
* At fast_hot and -20 C the 1 ms ramp stopped with "timestep too small" at 0.67 V of supply, every device still
* off (npn13G2 currents near 1e-18 A). A 1 TOhm shunt on every node lets it through. It moves the running circuit's
* reading by 0.005 C at that corner, in the transient and in the DC point alike.
.option rshunt=1e12
.param tramp=10u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
btramp ramp_end 0 v = {tramp}

.tran 0.2u {tramp + 300u} 0 0.5u
.control
run
set power_up = $curplot

* SETTLE
let final = v(read)[length(v(read)) - 1]
let error = abs(v(read) - final)
meas tran last_out when error=0.1 cross=last
let settle = (last_out - v(ramp_end)[0]) * 1e6
if settle < 0
  let settle = 0
end

* COLLECTOR-EMITTER
let vce = vecmax(v(xdut.va))
if vecmax(v(xdut.ve)) > vce
  let vce = vecmax(v(xdut.ve))
end
if vecmax(v(xdut.vbcore)) > vce
  let vce = vecmax(v(xdut.vbcore))
end

* DC READING
* settle_us and vce_max_v are printed only for a run that ended with the generator running and the reading at its
* DC value, so a run that never started gives neither figure.
* The final reading must match an operating point at the final supply. A failed operating point falls back to a
* transient one, which can land in a false state, so the point counts only with the generator running.
let supply_final = v(supply)[length(v(supply)) - 1]
alter vsupply dc = $&supply_final
op
let dc_ptat_ratio = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
echo dc_ptat_ratio = $&dc_ptat_ratio
let final = {$power_up}.final
let settle = {$power_up}.settle
let vce = {$power_up}.vce
if abs(dc_ptat_ratio - 1) lt 0.1
  let final_dc_error = final - v(read)
  echo final_dc_error_c = $&final_dc_error
  if abs(final_dc_error) lt 0.1 and abs(final - v(die)) lt 7
    echo settle_us = $&settle
    echo vce_max_v = $&vce
  end
end
.endc
.end
