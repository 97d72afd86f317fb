.include core.spice
.include corebias.spice
.include rptat.spice
.include ota.spice
.include startup.spice
.include trim.spice
.include buffer.spice

.subckt tsense vdd vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 vb vptat

* PTAT GENERATOR
xcore vdd vss pg pc va vr ve vbcore vbcore iptat ibias core
xcorebias vss ng pg pc ibias corebias
xrptat vr ve vss rptat
xota vdd vss va vr ng ibias ota
xstartup vdd vss va ng startup

* TRIM
xtrim vdd vss iptat tap trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim

* OUTPUT BUFFERS
xbufvb vdd vss vbcore vb vb ibias buffer
xbufvptat vdd vss tap vptat vptat ibias buffer

* WIRE LOADS
xwire_va va vss cparasitic c=20f
xwire_vr vr vss cparasitic c=20f
xwire_ve ve vss cparasitic c=20f
xwire_ibias ibias vss cparasitic c=60f
xwire_iptat iptat vss cparasitic c=30f
xwire_tap tap vss cparasitic c=30f
xwire_vbcore vbcore vss cparasitic c=30f
xwire_vb vb vss cparasitic c=50f
xwire_vptat vptat vss cparasitic c=50f
.ends tsense
