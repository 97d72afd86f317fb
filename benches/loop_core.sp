* phase margin of the PTAT generator loop, broken between the error amplifier and ng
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

* THE TOP, WITH THE PTAT LOOP BROKEN AT THE ERROR AMPLIFIER OUTPUT
xcore vdd 0 pg pc va vr ve vbcore vbcore iptat ibias core
xcorebias 0 ng pg pc ibias corebias
xrptat vr ve 0 rptat
xota vdd 0 va vr ota_out ibias ota
xstartup vdd 0 va ng startup
xtrim vdd 0 iptat tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim
xbufvb vdd 0 vbcore vb vb ibias buffer
xbufvptat vdd 0 tap vptat vptat ibias buffer
xwire_va va 0 cparasitic c=20f
xwire_vr vr 0 cparasitic c=20f
xwire_ve ve 0 cparasitic c=20f
xwire_ibias ibias 0 cparasitic c=60f
xwire_iptat iptat 0 cparasitic c=30f
xwire_tap tap 0 cparasitic c=30f
xwire_vbcore vbcore 0 cparasitic c=30f
xwire_vb vb 0 cparasitic c=50f
xwire_vptat vptat 0 cparasitic c=50f
cvb vb 0 2p
cvptat vptat 0 2p
bdie die 0 v = temper

* PROBE
* A voltage and a current injection at the break; the DC path stays closed through the zero-volt sources.
vsense ota_out x dc 0
vprobe x ng dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let ptat = (v(vr) - v(ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
if abs(ptat - 1) < 0.1
  ac dec 40 1 1g
  wrdata loop_core_v.txt v(ng) v(x) i(vprobe) i(vsense)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1 1g
  wrdata loop_core_i.txt v(ng) v(x) i(vprobe) i(vsense)
end
.endc
.end
