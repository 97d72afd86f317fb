* a discharged 2 pF sampling capacitor switched onto each output
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/tsense.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* SUPPLY, TOP AND PINS
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat tsense
rtrim6 trim6 0 10k
rtrim5 trim5 0 10k
rtrim4 trim4 0 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
bdie die 0 v = temper

* ROUTING TO THE ADC
cwire_vb vb 0 0.5p
cwire_vptat vptat 0 0.5p

* SAMPLING SWITCHES
* The reset switch lets go of each capacitor 1 us before its sampling switch closes, so it is discharged.
vreset reset_drive 0 pulse({vdd} 0 9u 10n 10n 1 2)
rreset reset_drive reset 1k
vsample sample_drive 0 pulse(0 {vdd} 10u 10n 10n 1 2)
rsample sample_drive sample 1k
xsample_vb vb sample cap_vb 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xreset_vb cap_vb reset 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
csample_vb cap_vb 0 2p
xsample_vptat vptat sample cap_vptat 0 sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xreset_vptat cap_vptat reset 0 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
csample_vptat cap_vptat 0 2p

.tran 2n 16u 0 5n
.control
run
let ptat = (v(xdut.vr) - v(xdut.ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
if vecmin(ptat) > 0.9
  if vecmax(ptat) < 1.1
    let final_vb = v(vb)[length(v(vb)) - 1]
    let error_vb = abs(v(vb) - final_vb)
    meas tran last_vb when error_vb=0.2m cross=last
    let settle = (last_vb - 10u) * 1e6
    echo settle_us = $&settle
    let final_vptat = v(vptat)[length(v(vptat)) - 1]
    let error_vptat = abs(v(vptat) - final_vptat)
    meas tran last_vptat when error_vptat=0.2m cross=last
    let settle = (last_vptat - 10u) * 1e6
    echo settle_us = $&settle
  end
end
.endc
.end
