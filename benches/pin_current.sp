* current into a trim pin held high, and the level of an open pin, at -20 (cold), 27 (room) and 85 C (hot)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* TOP AND ITS PINS
* trim0 is held at the supply through 10 kOhm, trim1 is left open and the others are low
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat tsense
rtrim6 trim6 0 10k
rtrim5 trim5 0 10k
rtrim4 trim4 0 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
vpin pin 0 dc {vdd}
rtrim0 pin trim0 10k
cvb vb 0 2p
cvptat vptat 0 2p
bdie die 0 v = temper

.control
compose temperatures values -20 27 85
let index = 0
foreach name cold room hot
  let point = temperatures[index]
  option temp=$&point
  op
  let ptat = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
  if abs(ptat - 1) < 0.1
    let high = -i(vpin) * 1e6
    let open = v(trim1)
    echo pin_high_{$name}_ua = $&high
    echo open_pin_{$name}_v = $&open
  end
  let index = index + 1
end
.endc
.end
