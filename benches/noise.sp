* output noise of each buffer and of the reading over the buffer's closed-loop band, nominal code
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.include reading.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* SUPPLY AND PINS
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 2
rtrim6 trim6 0 10k
rtrim5 trim5 0 10k
rtrim4 trim4 0 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* THE TOP, WITH A PROBE AT EACH BUFFER INPUT
xcore vdd 0 pg pc va vr ve vbcore vbcore iptat ibias core
xcorebias 0 ng pg pc ibias corebias
xrptat vr ve 0 rptat
xota vdd 0 va vr ng ibias ota
xstartup vdd 0 va ng startup
xtrim vdd 0 iptat tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim
xbufvb vdd 0 vb_in vb vb ibias buffer
xbufvptat vdd 0 vptat_in vptat vptat ibias buffer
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

* PROBES
* A zero-volt source at each buffer input carries the AC drive that sets the closed-loop band; it makes no noise.
vin_vb vbcore vb_in dc 0 ac 0
vin_vptat tap vptat_in dc 0 ac 0

.control
op
let share = (v(vr) - v(ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
if abs(share - 1) < 0.1
  echo levels $&v(vb) $&v(vptat) $&share

* CLOSED-LOOP BAND
* The bands go into variables, because a measure's vector stays in the plot of its own analysis.
  alter vin_vb ac = 1
  ac dec 40 1k 1g
  meas ac band_vb when vdb(vb)=-3 fall=1
  set band_vb = "$&band_vb"
  alter vin_vb ac = 0
  alter vin_vptat ac = 1
  ac dec 40 1k 1g
  meas ac band_vptat when vdb(vptat)=-3 fall=1
  set band_vptat = "$&band_vptat"
  alter vin_vptat ac = 0
  echo bands $band_vb $band_vptat

* NOISE
* The last figure of each output's analysis asks for the noise of every generator integrated over its band. The
* reading is integrated over the wider of the two bands.
  noise v(vb) vsupply dec 20 1 $band_vb 1
  echo total vb $&onoise_total
  echo begin summary vb
  print all
  echo end summary vb
  noise v(vptat) vsupply dec 20 1 $band_vptat 1
  echo total vptat $&onoise_total
  echo begin summary vptat
  print all
  echo end summary vptat
  let wider = $band_vb
  let other = $band_vptat
  if other gt wider
    let wider = other
  end
  set band_read = "$&wider"
  noise v(read) vsupply dec 20 1 $band_read
  echo total read $&onoise_total $band_read
end
.endc
.end
