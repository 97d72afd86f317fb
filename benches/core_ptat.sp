* PTAT voltage of the core over (kT/q) ln 8, in its generator loop at the operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../cells/core.spice
.include ../cells/corebias.spice
.include ../cells/rptat.spice
.include ../cells/ota.spice
.include ../cells/startup.spice
.param vdd=3.3
.option method=gear reltol=1e-4

* SUPPLY
* 2 Ohm of wiring, as at the top
vsupply supply 0 dc {vdd}
rsupply supply vdd 2

* PTAT LOOP
xcore vdd 0 pg pc va vr ve vb vb iptat ibias core
xcorebias 0 ng pg pc ibias corebias
vpt vr rtop 0
xrptat rtop ve 0 rptat
xota vdd 0 va vr ng ibias ota
xstartup vdd 0 va ng startup
bdie die 0 v = temper

* TRIM LOAD
* Rf as ten copies of Rpt, and the 128-unit string as one rppd of the same length
xrf1 iptat f1 0 rptat
xrf2 f1 f2 0 rptat
xrf3 f2 f3 0 rptat
xrf4 f3 f4 0 rptat
xrf5 f4 f5 0 rptat
xrf6 f5 f6 0 rptat
xrf7 f6 f7 0 rptat
xrf8 f7 f8 0 rptat
xrf9 f8 f9 0 rptat
xrf10 f9 f10 0 rptat
xstring f10 0 0 rppd w=1u l=165u

.control
save vr ve die i(vpt)
op

* RUNNING CHECK
* The zero-current state also solves the loop, so the ratio is printed only with Ipt above 1 uA. The running
* loop gives 1.5 uA at slow_cold and 2.7 uA at fast_hot.
let ipt_ua = 1e6 * i(vpt)
echo ipt_ua = $&ipt_ua
if ipt_ua > 1
  let ptat_ratio = (v(vr) - v(ve)) / (8.617333e-5 * (v(die) + 273.15) * 2.0794415)
  echo ptat_ratio = $&ptat_ratio
end
.endc
.end
