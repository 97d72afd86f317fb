trim block: tap voltage by code and supply current of a mid-level pin
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/trim.spice

.param vdd=3.3
.param bit6=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLY
Vdd vdd 0 {vdd}
Vmeter vdd vdd_trim 0

* PTAT CURRENT SOURCE
* A cascoded PMOS feeds iptat as P4 does in the core. An ideal current source there leaves the string voltage
* unbounded during Newton steps, and operating points after a code change then fail to converge.
Bref reference 0 I=2u*(temper+273.15)/300.15
xref1 cascode_gate cascode_gate vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref2 reference reference cascode_gate vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout1 source_mid cascode_gate vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xout2 string_top reference source_mid vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vstring iptat string_top 0

* CODE PINS
Vp6 drive6 0 {bit6*vdd}
Vp5 drive5 0 {bit5*vdd}
Vp4 drive4 0 {bit4*vdd}
Vp3 drive3 0 {bit3*vdd}
Vp2 drive2 0 {bit2*vdd}
Vp1 drive1 0 {bit1*vdd}
Vp0 drive0 0 {bit0*vdd}
Rp6 drive6 trim6 4.7k
Rp5 drive5 trim5 4.7k
Rp4 drive4 trim4 4.7k
Rp3 drive3 trim3 4.7k
Rp2 drive2 trim2 4.7k
Rp1 drive1 trim1 4.7k
Rp0 drive0 trim0 4.7k

* DEVICE UNDER TEST
xdut vdd_trim 0 iptat tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim
xload tap 0 cparasitic c=150f $ buffer input gate and wire

.control
set num_threads=1
save v(tap) v(vdd) i(vmeter) i(vp6) i(vstring)

* CODE 0
op
set supply = "$&v(vdd)"
set code0 = $curplot
let tap_0_v = v(tap)
let iptat_ua = -1e6*i(vstring)
let idle_code0_na = 1e9*i(vmeter)
print tap_0_v iptat_ua idle_code0_na

* CODE 1
alterparam bit0=1
reset
op
set code1 = $curplot
let tap_p1_v = v(tap)
print tap_p1_v

* CODE 63
alterparam bit5=1
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
reset
op
set code63 = $curplot
let tap_p63_v = v(tap)
print tap_p63_v

* CODE -1
alterparam bit6=1
reset
op
set code_m1 = $curplot
let tap_m1_v = v(tap)
let idle_code_m1_na = 1e9*i(vmeter)
print tap_m1_v idle_code_m1_na

* CODE -64
alterparam bit5=0
alterparam bit4=0
alterparam bit3=0
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
op
set code_m64 = $curplot
let tap_m64_v = v(tap)
print tap_m64_v

* STEPS AND SPAN
let middle = {$code0}.v(tap)
let step_up_pct = 100*({$code1}.v(tap) - middle)/middle
let step_down_pct = 100*(middle - {$code_m1}.v(tap))/middle
let step_mean_pct = 100*({$code63}.v(tap) - {$code_m64}.v(tap))/127/middle
let span_up_pct = 100*({$code63}.v(tap) - middle)/middle
let span_down_pct = 100*(middle - {$code_m64}.v(tap))/middle
print step_up_pct step_down_pct step_mean_pct span_up_pct span_down_pct

* MID-LEVEL PIN
alterparam bit6=0
reset
dc vp6 0 $supply 5m
let idd = 1e6*i(vmeter)
let pin = -1e6*i(vp6)
meas dc idd_pin_peak_ua max idd
let half = $supply/2
meas dc pin_mid_ua find pin at=$&half
.endc

.end
