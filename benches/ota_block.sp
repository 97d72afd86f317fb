OTA block bench: offset, gain and unity-gain frequency at the operating point of the PTAT generator
.param vdd=3.3
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice

* The 55 mOhm series resistor inside cap_cmim on the high-impedance ng leaves a pivot below the default pivtol,
* and the operating point then fails at slow_cold. A smaller pivtol lets it through.
.option pivtol=1e-20

* SUPPLIES
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* BIAS LINE
* P5 of the core is stood in for by its PTAT current into the core's own ibias diode.
bbias bench ibias i=2u*(temper+273.15)/300.15
xibias ibias ibias 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_ibias ibias 0 cparasitic c=50f

* LEVEL OF NG
* A copy of Mn at the PTAT current gives the level at which ng settles in the running generator. The offset is
* the input difference that puts ng there.
bngref bench ngref i=2u*(temper+273.15)/300.15
xmnref ngref ngref 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
vcm cm 0 0.62
vid vasource cm dc 0 ac 1
xsource_va vasource inp 0 rppd w=1u l=50u $ 13 kOhm, Q2 at 2 uA
xsource_vr cm inn 0 rppd w=1u l=150u $ 40 kOhm, Rpt and Q1

* AMPLIFIER AND LOAD
xdut vdd 0 inp inn ng ibias ota
xmn mndrain ng 0 0 sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd mndrain mndrain bench bench sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomp ng 0 cap_cmim w=36u l=36u
xwire_ng ng 0 cparasitic c=30f

.control
set num_threads=1
save v(ng) v(ngref) i(vsupply)

* OFFSET AND DC GAIN
dc vid -2m 2m 20u
meas dc vos when v(ng)=v(ngref)
let slope = deriv(v(ng))
meas dc gain find slope when v(ng)=v(ngref)
let vos_mv = vos*1e3
let dc_gain_db = db(gain)
echo "vos_mv = $&vos_mv"
echo "dc_gain_db = $&dc_gain_db"
set vos = $&vos
let low = vos - 200u
let high = vos + 200u
set low = $&low
set high = $&high

* UNITY-GAIN FREQUENCY
alter vid dc=$vos
op
let idd_ua = -1e6*i(vsupply)
echo "idd_ua = $&idd_ua"
echo "ng_v = $&v(ng)"
ac dec 20 1 100meg
meas ac ugf_hz when vdb(ng)=0
let phase = 180/pi*cph(v(ng))
meas ac phase_at_ugf_deg find phase at=ugf_hz

* OFFSET SHARES
* Each device's threshold is moved by 1 mV in turn and the offset found again. The weights, summed in squares with
* the kit's sigmas (4.5 mV um pmos, 7 mV um nmos), give each group's share of the offset sigma. Only the inn side
* is moved and the other side is taken as its mirror image. The 12 pair devices of a side share one bias, so one
* of them stands for all.
let old = @n.xdut.xinn1.nsg13_hv_pmos[delvto]
set old = $&old
let new = old + 1m
alter @n.xdut.xinn1.nsg13_hv_pmos[delvto] = $&new
dc vid $low $high 10u
meas dc shifted when v(ng)=v(ngref)
let vos_pair_mv = sqrt(2*12)*abs(shifted - $vos)/1m*4.5/sqrt(100)
set vos_pair_mv = $&vos_pair_mv
alter @n.xdut.xinn1.nsg13_hv_pmos[delvto] = $old

set load = 0
foreach name @n.xdut.xload1.nsg13_hv_nmos[delvto] @n.xdut.xload2.nsg13_hv_nmos[delvto] @n.xdut.xload3.nsg13_hv_nmos[delvto] @n.xdut.xload4.nsg13_hv_nmos[delvto] @n.xdut.xload5.nsg13_hv_nmos[delvto] @n.xdut.xload6.nsg13_hv_nmos[delvto] @n.xdut.xload7.nsg13_hv_nmos[delvto] @n.xdut.xload8.nsg13_hv_nmos[delvto] @n.xdut.xload9.nsg13_hv_nmos[delvto] @n.xdut.xload10.nsg13_hv_nmos[delvto] @n.xdut.xload11.nsg13_hv_nmos[delvto] @n.xdut.xload12.nsg13_hv_nmos[delvto]
  let old = $name
  set old = $&old
  let new = old + 1m
  alter $name = $&new
  dc vid $low $high 10u
  meas dc shifted when v(ng)=v(ngref)
  let total = $load + ((shifted - $vos)/1m)^2
  set load = $&total
  alter $name = $old
end
let vos_load_mv = sqrt(2*$load)*7/sqrt(100)
let vos_sigma_mv = sqrt($vos_pair_mv^2 + vos_load_mv^2)
echo "vos_pair_mv = $vos_pair_mv"
echo "vos_load_mv = $&vos_load_mv"
echo "vos_sigma_estimate_mv = $&vos_sigma_mv"
.endc
.end
