core mirror in the running PTAT loop, -20 to 85 C
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ

.include ../cells/core.spice
.include ../cells/corebias.spice
.include ../cells/rptat.spice
.include ../cells/ota.spice
.include ../cells/startup.spice

* PTAT LOOP
vdd vdd 0 {vdd}
vcore vdd supply 0
xcore supply 0 pg pc va vr ve vb qd iptat ibias core
xcorebias 0 ng pg pc ibias corebias
vqd vb qd 0
vp2 vr rtop 0
xrpt rtop ve 0 rptat
xota vdd 0 va vr ng ibias ota
xstart vdd 0 va ng startup

* TRIM LOAD
* Rf as ten copies of Rpt, and the 128-unit string as one rppd of the same length
vp4 iptat top 0
xrf1 top f1 0 rptat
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
save i(vp2) i(vp4) i(vqd) i(vcore) va ve vb
dc temp -20 85 5

* MIRROR RATIO
let ratio = i(vp4) / i(vp2)
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let ratio_span_pct = 100 * (ratio_max - ratio_min)
echo ratio_min = $&ratio_min
echo ratio_max = $&ratio_max
echo ratio_span_pct = $&ratio_span_pct

* LOOP AT 27 C
let dvbe_v = v(va) - v(ve)
meas dc ipt find i(vp2) at=27
meas dc dvbe find dvbe_v at=27
meas dc icd find i(vqd) at=27
meas dc core_current find i(vcore) at=27
let ipt_ua = 1e6 * ipt
let dvbe_mv = 1e3 * dvbe
let icd_share = icd / ipt
let core_ua = 1e6 * core_current
echo ipt_ua = $&ipt_ua
echo dvbe_mv = $&dvbe_mv
echo icd_share = $&icd_share
echo core_ua = $&core_ua

* VB AND VCE
* Every npn13G2 is diode-connected at va, ve or vb, or saturated at Vce = 0.
meas dc vb_cold find v(vb) at=-20
meas dc vb_hot find v(vb) at=85
let vce_a = vecmax(v(va))
let vce_e = vecmax(v(ve))
let vce_b = vecmax(v(vb))
let vce_ae = (vce_a + vce_e + abs(vce_a - vce_e)) / 2
let vce_max_v = (vce_ae + vce_b + abs(vce_ae - vce_b)) / 2
echo vce_max_v = $&vce_max_v

* RUNNING CHECK
* The zero-current state would give no PTAT ratio. Ipt must rise by about 358/253 across the sweep.
let ptat_ratio = i(vp2)[length(i(vp2)) - 1] / i(vp2)[0]
echo ptat_ratio = $&ptat_ratio
.endc
.end
