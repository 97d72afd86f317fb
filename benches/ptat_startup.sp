* start-up of the self-biased PTAT generator from a supply ramp and from rest
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.include tsense_bench.spice
.param vdd=3.3
.option method=gear reltol=1e-4
* Sparse 1.3 takes its pivot order from the first time point, with the supply at 0 V and every device off, and on
* the core of 669 npn13G2 that order made a slow_cold run at 85 C take over 12 minutes against 45 s with KLU.
.option klu
* With the default chgtol of 10 fC the step control stalled in an npn13G2 2 to 4 us into a 10 us ramp (timestep
* too small); a tighter abstol or vntol alone did not help, chgtol=0.1 aF let every ramp through. On the present
* core and buffers that stall came back at tt and -20 C, and chgtol=0.01 aF clears it.
.option chgtol=1e-17
.param tramp=10u
.param thold={tramp + 150u}
.param trelease={thold + 50u}
.param tstop={trelease + 150u}

* Each source's dc value is its final level, which the operating point of the DC reference takes; the transient
* follows the pwl from 0 V.
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
btramp ramp_end 0 v = {tramp}
bhold hold_start 0 v = {thold}
brelease release_start 0 v = {trelease}
bdie die 0 v = temper

* HOLD AND RELEASE
* The Miller capacitor lifts ng with the supply and starts the core even without the kick, so the core is also
* released from rest at a steady supply. Kit transistors pull ng and va to vss and pg to vdd, then let go together
* over 10 us, and their own charge moves each node away from a start.
* pg is clamped as well because pc, still creeping up after a hold on ng alone, lifts ng through the Miller
* capacitor. va is clamped because the sense leg arms the kick only 100 to 170 mV below the running va, and the
* Q2 diode alone left the kick half armed after a 30 to 50 us hold at slow_cold and -20 C.
vhold_nmos drive_nmos 0 dc 0 pwl(0 0 {thold} 0 {thold + 10u} {vdd} {trelease} {vdd} {trelease + 10u} 0)
rhold_nmos drive_nmos gate_nmos 10k
xclamp_ng xdut.ng gate_nmos 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp_va xdut.va gate_nmos 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vhold_pmos drive_pmos 0 dc {vdd} pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold + 10u} 0 {trelease} 0 {trelease + 10u} {vdd})
rhold_pmos drive_pmos gate_pmos 10k
xclamp_pg xdut.pg gate_pmos vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The 0.25 us step limit resolves the trim decoder's wake-up near 0.67 V of a 1 ms ramp, when the mux nodes that
* floated up to about 0.53 V discharge into the string. On 0.5 us steps no step after it converged at fast_hot and
* -20 C, and a node shunt in the transient moved the stall without curing it.
.tran 0.2u {tstop} 0 0.25u
.control
* DC REFERENCE
* An operating point at the final supply with both hold sources at their final levels, the clamps off, taken before
* the transient from the sources' dc values. The trim mux's unselected nodes hang between off pass transistors, so
* gmin stepping decides this point. Sparse 1.3 found it at all six corner temperatures (20 to 40 s); KLU failed it
* at slow_cold and 85 C, and a 1 TOhm shunt on every node failed it at fast_hot and -20 C and found the off state
* at slow_cold and -20 C. Taken after the transient, with the shunt and Sparse, it ran past 9 minutes at slow_cold
* and 85 C. The transient goes back to KLU.
save v(xdut.vr) v(xdut.ve) ramp_end hold_start release_start die supply
option sparse
op
let dc_ptat_op = v(xdut.vr) - v(xdut.ve)
set dc_point = $curplot
option klu
run
set power_up = $curplot

* END VALUES
let ptat = v(xdut.vr) - v(xdut.ve)
let ramp_time = v(ramp_end)[0]
let hold_time = v(hold_start)[0]
let release_time = v(release_start)[0]
let ideal = 8.617333e-5 * (v(die)[0] + 273.15) * 2.0794415
meas tran ramp_final find ptat at=$&hold_time
meas tran held find ptat at=$&release_time
let release_final = ptat[length(ptat) - 1]

let dc_ptat = {$dc_point}.dc_ptat_op
let dc_ptat_ratio = dc_ptat / ideal
echo dc_ptat_ratio = $&dc_ptat_ratio
let ramp_dc_error = ramp_final / dc_ptat - 1
let release_dc_error = release_final / dc_ptat - 1
echo ramp_dc_error = $&ramp_dc_error
echo release_dc_error = $&release_dc_error

* SETTLE
* A figure needs the DC point running (within 10% of (kT/q) ln 8), both end values within 0.1% of it, and less
* than 1% of (kT/q) ln 8 across the PTAT resistor just before the release. These checks also guarantee the
* crossings that the two measures look for. The release is timed from the start of its edge.
let dc_running = abs(dc_ptat_ratio - 1) lt 0.1
let ends = abs(ramp_dc_error) lt 1e-3 and abs(release_dc_error) lt 1e-3
let running = dc_running and ends and abs(held / ideal) lt 0.01
if running
  let ramp_error = abs(ptat / ramp_final - 1)
  meas tran ramp_out when ramp_error=0.01 cross=last to=$&hold_time
  let release_error = abs(ptat / release_final - 1)
  meas tran release_out when release_error=0.01 cross=last from=$&release_time
  let ramp_settle = (ramp_out - ramp_time) * 1e6
  let release_settle = (release_out - release_time) * 1e6
  let settle = ramp_settle
  if release_settle gt settle
    let settle = release_settle
  end
  if settle lt 0
    let settle = 0
  end
  echo ramp_settle_us = $&ramp_settle
  echo release_settle_us = $&release_settle
  echo settle_us = $&settle
end
.endc
.end
