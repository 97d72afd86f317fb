* phase margin of each output buffer at its own input level, sampling load cload
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* SUPPLY AND PINS
vsupply vdd 0 dc {vdd}
rtrim6 trim6 0 10k
rtrim5 trim5 0 10k
rtrim4 trim4 0 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* THE TOP, WITH BOTH BUFFER LOOPS BROKEN
xcore vdd 0 pg pc va vr ve vbcore vbcore iptat ibias core
xcorebias 0 ng pg pc ibias corebias
xrptat vr ve 0 rptat
xota vdd 0 va vr ng ibias ota
xstartup vdd 0 va ng startup
xtrim vdd 0 iptat tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim
xbufvb vdd 0 vbcore vb_inn vb ibias buffer
xbufvptat vdd 0 tap vptat_inn vptat ibias buffer
xwire_va va 0 cparasitic c=20f
xwire_vr vr 0 cparasitic c=20f
xwire_ve ve 0 cparasitic c=20f
xwire_ibias ibias 0 cparasitic c=60f
xwire_iptat iptat 0 cparasitic c=30f
xwire_tap tap 0 cparasitic c=30f
xwire_vbcore vbcore 0 cparasitic c=30f
xwire_vb vb 0 cparasitic c=50f
xwire_vptat vptat 0 cparasitic c=50f
cvb vb 0 {cload}
cvptat vptat 0 {cload}

* PROBES
* A voltage and a current injection at each break; the DC path stays closed through the zero-volt sources.
vsense_vb vb x_vb dc 0
vprobe_vb x_vb vb_inn dc 0 ac 1
iprobe_vb 0 x_vb dc 0 ac 0
vsense_vptat vptat x_vptat dc 0
vprobe_vptat x_vptat vptat_inn dc 0 ac 1
iprobe_vptat 0 x_vptat dc 0 ac 0

bdie die 0 v = temper

.control
set wr_singlescale
set wr_vecnames
op
let ptat = (v(vr) - v(ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
if abs(ptat - 1) < 0.1
  alter vprobe_vptat ac = 0
  ac dec 40 10 1g
  wrdata loop_vb_v.txt v(vb_inn) v(x_vb) i(vprobe_vb) i(vsense_vb)
  alter vprobe_vb ac = 0
  alter iprobe_vb ac = 1
  ac dec 40 10 1g
  wrdata loop_vb_i.txt v(vb_inn) v(x_vb) i(vprobe_vb) i(vsense_vb)
  alter iprobe_vb ac = 0
  alter vprobe_vptat ac = 1
  ac dec 40 10 1g
  wrdata loop_vptat_v.txt v(vptat_inn) v(x_vptat) i(vprobe_vptat) i(vsense_vptat)
  alter vprobe_vptat ac = 0
  alter iprobe_vptat ac = 1
  ac dec 40 10 1g
  wrdata loop_vptat_i.txt v(vptat_inn) v(x_vptat) i(vprobe_vptat) i(vsense_vptat)
end
.endc
.end
