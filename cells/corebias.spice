.subckt corebias vss ng pg pc ibias

* CASCODE BIAS
xrcascode pg pc vss rhigh w=0.5u l=92u $ 0.6 V at 2 uA

* LOOP DRIVER
* The compensation capacitor spans Mn from ng to pc, where Mn's gain of about 6 multiplies it. Above about
* 60 kHz the OTA's slow mirror lets its tail current, which follows Ipt through ibias, reach ng in phase, so the
* loop must cross over well below that.
xmn pc ng vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcc ng pc cap_cmim w=60u l=60u

* BIAS REFERENCE
xmb ibias ibias vss vss sg13_hv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
* pg and pc run from the drawn core to this cell
xwire_pg pg vss cparasitic c=30f
xwire_pc pc vss cparasitic c=30f
xwire_ng ng vss cparasitic c=20f

.ends corebias
