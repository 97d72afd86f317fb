* current into a trim pin held high, at both temperature ends
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* TOP AND ITS PINS
* trim0 is held at the supply through 10 kOhm, the others low
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat tsense
rtrim6 trim6 0 10k
rtrim5 trim5 0 10k
rtrim4 trim4 0 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
vpin pin 0 dc {vdd}
rtrim0 pin trim0 10k
cvb vb 0 2p
cvptat vptat 0 2p
bdie die 0 v = temper

.control
dc temp -20 85 105
let pin = -i(vpin) * 1e6
let ptat = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
if abs(ptat[0] - 1) < 0.1 and abs(ptat[1] - 1) < 0.1
  let high = vecmax(pin)
  echo pin_high_ua = $&high
end
.endc
.end
