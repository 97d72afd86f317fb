Qd sensitivity
==============

VB is the base-emitter voltage of Q3 (4 Nx=1) with Qd (48 Nx=8, collector and emitter on vss) on the same node,
both fed by P3 with Ipt. Qd is held at Vce = 0, so its base-collector junction is forward biased as much as its
base-emitter junction. In the VBIC card of npn13G2 that junction is also the emitter of the parasitic substrate
pnp, and its non-ideal current IBENP (n = 2) carries most of Qd's current. No HBT corner of the kit moves IBENP,
IBEIP or IBEN, so the sign-off corners do not show how far VB and the reading lean on them. This note records that
dependence on the core as built (Q1 256 Nx=2, Q2 256 Nx=1, P1 of sixteen units).

What was run
------------

``make qd-sensitivity`` (``tsense/qd_sensitivity.py``) writes, for each case, the parameters of the corner's
section of the kit's ``cornerHBT.lib`` and a copy of the kit's npn13G2 card named ``npn13G2_qd`` in which one
parameter is scaled, into ``build/qd_sensitivity/CORNER/sampleN/CASE/hbt.lib``. In a copy of the extracted core the
48 instances with their base on net qd use ``npn13G2_qd``, so the change applies to Qd alone; Q1, Q2, Q3 and the
dummies keep the kit's card. At nominal matching the card and the parameters come from ``sg13g2_hbt_mod.lib`` and
the plain sections; for sample 9 they come from ``sg13g2_hbt_mod_mismatch.lib`` and the ``hbt_*_mismatch``
sections with the sign-off's seed 9, and the blocks come in the sign-off tool's order, so every instance draws as
in the sign-off's own sample 9.

Each case runs the trim bench (``benches/trim.py`` as it stands, with its running check) at the corner's MOS,
passives, supply and temperature: the one-point trim at 27 C, then the sweeps of -20 to 85 C in 5 C steps at the
trimmed and the nominal code. VB at 27 C comes from a fresh operating point at the nominal code. Every figure is
from the extracted core with the other blocks as schematics. "Untrimmed" is the nominal code (reading - 27 C at
27 C), "trimmed" the code of the one-point trim (reading - temperature at -20 and 85 C, and the largest size over
the sweep). The corners are slow_cold, fast_hot and the two crossings of the passives against the HBT
(ss_hbt_bcs_cold: ss, 3.0 V, -20 C, res and cap wcs, HBT bcs; ff_hbt_wcs_hot: ff, 3.6 V, 85 C, res and cap bcs,
HBT wcs), 56 cases in all.

The record comes from one invocation, ``make qd-sensitivity CORES=8`` on the cells of commit 9451618 (1,435 s of
wall time and 179.5 minutes of CPU on eight workers). A case keeps its figures with a digest of its inputs (header,
cards, core, netlist and every block that it includes, trim bench and conversion), and every case ran, since the
trim cell had changed. The cell's pull-down segments come before the mux and the buffers, so a sample draws other
offsets for those instances than on the cell before them. The doubled-IBENP study of the earlier core (held loop,
operating point and ptat_startup at tt, ``make qd-study``) was not rerun on this core: its held sweep at 27 C failed
its first point, ng = 0 with every device off, as the sweep at -20 C had before. Its findings below are from the
earlier core.

Results
-------

- **One case misses 2.0 C after trim, by 0.02 C:** slow_cold, sample 9, IBENP x2 trims to code -10 and reads
  2.021 C at 85 C. Next come ss_hbt_bcs_cold sample 9 (1.947 C), ss_hbt_bcs_cold at nominal matching (1.803 C) and
  slow_cold at nominal matching (1.767 C), all with IBENP doubled. Every other case stays within 1.32 C, and the
  kit's own card within 0.66 C at all eight corner-samples.
- **IBENP is the lever.** Doubled, it lowers VB by 6.4 to 8.6 mV, moves the untrimmed reading by +1.7 to +2.3 C and
  leaves 0.82 to 2.02 C after trim; halved, it lifts VB by 3.3 to 4.5 mV, moves the untrimmed reading by -0.9 to
  -1.2 C and leaves 0.22 to 1.20 C. IBEIP gives about a third of that (0.11 to 1.32 C after trim), and IBEN moves the
  untrimmed reading by 0.04 C at most.
- **The trimmed error is a slope.** The one-point trim removes the error at 27 C but not Qd's change of VB's
  curvature and slope, so the trimmed error of the doubled cases is largest at 85 C (+0.82 to +2.02 C, against
  -0.54 to -1.24 C at -20 C).
- **It adds to the crossing's own shift.** At ss_hbt_bcs_cold the kit's card already reads +1.52 C before trim,
  and IBENP doubled takes it to +3.44 C (code -20): the corner's shift and Qd's push the same way. At
  ff_hbt_wcs_hot they push against each other, and IBENP doubled leaves 0.82 C.
- **The PTAT loop is untouched.** The PTAT share at 27 C (vr - ve over (kT/q) ln 8) is the same in every case of a
  corner-sample (1.0212 to 1.0238 over all of them), so none of these changes reaches the loop.

The design notes (Circuit, "Qd's uncornered IBENP pushed the trimmed error past 2.0 C") give the three attempts
and the lever that is left; signoff/pending holds the miss with this figure. The datasheet states that the trimmed
error depends on the substrate-junction currents of Qd, which the kit's HBT corners do not vary.

Findings of the doubled-IBENP study on the earlier core (tt)
------------------------------------------------------------

On the earlier core (Q1 64 Nx=8, Q2 64 Nx=1), with IBENP doubled, a review met a state with (vr - ve) at 0.82 to
0.90 of (kT/q) ln 8 and va = vr. The study found it to be a numerical failure, not a second equilibrium:

- Qd hangs on vbcore, fed by P3, outside the PTAT loop, so its card cannot change the loop's DC equations. With ng
  held and swept from 0 to 1.4 V, the kit's card and the doubled one gave the same current into ng to six digits,
  with one root at 27 C and one at 85 C, both the running state.
- Plain Newton from zero failed with the kit's card as well (a NaN in the temperature limiter of Qd's
  self-heating), and every operating point of the trim bench was reached by dynamic gmin stepping. Where gmin and
  source stepping both fail, ngspice falls back to a transient operating point and can end in a false state, which
  the trim bench's running check rejects (design notes, Benches).
- With the doubled card the hold-and-release case of ptat_startup settled in 31.1 us after the ramp and 43.6 us
  after the release, against 100 us.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Case
     - VB at 27 C (V)
     - VB change (mV)
     - Untrimmed error at 27 C (C)
     - Trim code
     - Trimmed error, worst (C)
     - Trimmed error at -20 C (C)
     - Trimmed error at 85 C (C)
   * - slow_cold
     - nominal
     - kit
     - 0.6317
     - +0.00
     - -0.354
     - 2
     - 0.327
     - -0.216
     - +0.327
   * - slow_cold
     - nominal
     - ibenp x0.5
     - 0.6360
     - +4.32
     - -1.501
     - 9
     - 0.384
     - +0.280
     - -0.384
   * - slow_cold
     - nominal
     - ibenp x2
     - 0.6234
     - -8.33
     - +1.880
     - -11
     - 1.767
     - -1.088
     - +1.767
   * - slow_cold
     - nominal
     - ibeip x0.5
     - 0.6331
     - +1.41
     - -0.729
     - 4
     - 0.145
     - -0.043
     - -0.145
   * - slow_cold
     - nominal
     - ibeip x2
     - 0.6291
     - -2.62
     - +0.346
     - -2
     - 1.105
     - -0.577
     - +1.105
   * - slow_cold
     - nominal
     - iben x0.5
     - 0.6318
     - +0.07
     - -0.372
     - 2
     - 0.298
     - -0.226
     - +0.298
   * - slow_cold
     - nominal
     - iben x2
     - 0.6316
     - -0.13
     - -0.319
     - 2
     - 0.386
     - -0.196
     - +0.386
   * - slow_cold
     - 9
     - kit
     - 0.6317
     - +0.00
     - -0.515
     - 3
     - 0.494
     - -0.347
     - +0.494
   * - slow_cold
     - 9
     - ibenp x0.5
     - 0.6361
     - +4.46
     - -1.698
     - 10
     - 0.268
     - +0.125
     - -0.268
   * - slow_cold
     - 9
     - ibenp x2
     - 0.6231
     - -8.57
     - +1.785
     - -10
     - 2.021
     - -1.176
     - +2.021
   * - slow_cold
     - 9
     - ibeip x0.5
     - 0.6331
     - +1.47
     - -0.905
     - 5
     - 0.180
     - -0.180
     - -0.004
   * - slow_cold
     - 9
     - ibeip x2
     - 0.6289
     - -2.72
     - +0.211
     - -1
     - 1.317
     - -0.690
     - +1.317
   * - slow_cold
     - 9
     - iben x0.5
     - 0.6317
     - +0.07
     - -0.533
     - 3
     - 0.464
     - -0.357
     - +0.464
   * - slow_cold
     - 9
     - iben x2
     - 0.6315
     - -0.14
     - -0.478
     - 3
     - 0.554
     - -0.326
     - +0.554
   * - fast_hot
     - nominal
     - kit
     - 0.6312
     - +0.00
     - +0.211
     - -1
     - 0.294
     - +0.216
     - -0.294
   * - fast_hot
     - nominal
     - ibenp x0.5
     - 0.6345
     - +3.30
     - -0.667
     - 4
     - 0.916
     - +0.594
     - -0.916
   * - fast_hot
     - nominal
     - ibenp x2
     - 0.6248
     - -6.45
     - +1.938
     - -11
     - 0.871
     - -0.560
     - +0.871
   * - fast_hot
     - nominal
     - ibeip x0.5
     - 0.6323
     - +1.07
     - -0.074
     - 0
     - 0.772
     - +0.279
     - -0.772
   * - fast_hot
     - nominal
     - ibeip x2
     - 0.6292
     - -2.02
     - +0.750
     - -4
     - 0.376
     - -0.086
     - +0.376
   * - fast_hot
     - nominal
     - iben x0.5
     - 0.6313
     - +0.05
     - +0.197
     - -1
     - 0.317
     - +0.209
     - -0.317
   * - fast_hot
     - nominal
     - iben x2
     - 0.6311
     - -0.10
     - +0.238
     - -1
     - 0.247
     - +0.231
     - -0.247
   * - fast_hot
     - 9
     - kit
     - 0.6315
     - +0.00
     - +0.026
     - 0
     - 0.188
     - +0.105
     - -0.188
   * - fast_hot
     - 9
     - ibenp x0.5
     - 0.6349
     - +3.42
     - -0.883
     - 5
     - 0.860
     - +0.462
     - -0.860
   * - fast_hot
     - 9
     - ibenp x2
     - 0.6248
     - -6.67
     - +1.814
     - -10
     - 1.061
     - -0.639
     - +1.061
   * - fast_hot
     - 9
     - ibeip x0.5
     - 0.6326
     - +1.12
     - -0.273
     - 2
     - 0.521
     - +0.328
     - -0.521
   * - fast_hot
     - 9
     - ibeip x2
     - 0.6294
     - -2.12
     - +0.591
     - -3
     - 0.529
     - -0.186
     - +0.529
   * - fast_hot
     - 9
     - iben x0.5
     - 0.6316
     - +0.05
     - +0.011
     - 0
     - 0.212
     - +0.097
     - -0.212
   * - fast_hot
     - 9
     - iben x2
     - 0.6314
     - -0.11
     - +0.054
     - 0
     - 0.140
     - +0.120
     - -0.140
   * - ss_hbt_bcs_cold
     - nominal
     - kit
     - 0.6246
     - +0.00
     - +1.515
     - -9
     - 0.429
     - -0.315
     - +0.429
   * - ss_hbt_bcs_cold
     - nominal
     - ibenp x0.5
     - 0.6283
     - +3.65
     - +0.534
     - -3
     - 0.224
     - +0.140
     - -0.224
   * - ss_hbt_bcs_cold
     - nominal
     - ibenp x2
     - 0.6175
     - -7.11
     - +3.442
     - -20
     - 1.803
     - -1.090
     - +1.803
   * - ss_hbt_bcs_cold
     - nominal
     - ibeip x0.5
     - 0.6257
     - +1.06
     - +1.228
     - -7
     - 0.114
     - -0.096
     - +0.114
   * - ss_hbt_bcs_cold
     - nominal
     - ibeip x2
     - 0.6226
     - -2.02
     - +2.060
     - -12
     - 1.121
     - -0.597
     - +1.121
   * - ss_hbt_bcs_cold
     - nominal
     - iben x0.5
     - 0.6247
     - +0.06
     - +1.500
     - -9
     - 0.402
     - -0.324
     - +0.402
   * - ss_hbt_bcs_cold
     - nominal
     - iben x2
     - 0.6245
     - -0.11
     - +1.546
     - -9
     - 0.481
     - -0.299
     - +0.481
   * - ss_hbt_bcs_cold
     - 9
     - kit
     - 0.6249
     - +0.00
     - +1.278
     - -7
     - 0.660
     - -0.326
     - +0.660
   * - ss_hbt_bcs_cold
     - 9
     - ibenp x0.5
     - 0.6287
     - +3.79
     - +0.261
     - -2
     - 0.219
     - -0.055
     - -0.219
   * - ss_hbt_bcs_cold
     - 9
     - ibenp x2
     - 0.6175
     - -7.36
     - +3.273
     - -19
     - 1.947
     - -1.236
     - +1.947
   * - ss_hbt_bcs_cold
     - 9
     - ibeip x0.5
     - 0.6260
     - +1.12
     - +0.977
     - -6
     - 0.277
     - -0.277
     - +0.144
   * - ss_hbt_bcs_cold
     - 9
     - ibeip x2
     - 0.6228
     - -2.11
     - +1.848
     - -11
     - 1.221
     - -0.766
     - +1.221
   * - ss_hbt_bcs_cold
     - 9
     - iben x0.5
     - 0.6249
     - +0.06
     - +1.262
     - -7
     - 0.633
     - -0.335
     - +0.633
   * - ss_hbt_bcs_cold
     - 9
     - iben x2
     - 0.6248
     - -0.12
     - +1.310
     - -8
     - 0.540
     - -0.474
     - +0.540
   * - ff_hbt_wcs_hot
     - nominal
     - kit
     - 0.6385
     - +0.00
     - -1.684
     - 10
     - 0.372
     - +0.360
     - -0.372
   * - ff_hbt_wcs_hot
     - nominal
     - ibenp x0.5
     - 0.6424
     - +3.91
     - -2.711
     - 15
     - 1.202
     - +0.628
     - -1.202
   * - ff_hbt_wcs_hot
     - nominal
     - ibenp x2
     - 0.6309
     - -7.58
     - +0.324
     - -2
     - 0.817
     - -0.545
     - +0.817
   * - ff_hbt_wcs_hot
     - nominal
     - ibeip x0.5
     - 0.6399
     - +1.42
     - -2.057
     - 12
     - 0.834
     - +0.546
     - -0.834
   * - ff_hbt_wcs_hot
     - nominal
     - ibeip x2
     - 0.6359
     - -2.64
     - -0.988
     - 6
     - 0.382
     - -0.026
     - +0.382
   * - ff_hbt_wcs_hot
     - nominal
     - iben x0.5
     - 0.6386
     - +0.06
     - -1.700
     - 10
     - 0.398
     - +0.351
     - -0.398
   * - ff_hbt_wcs_hot
     - nominal
     - iben x2
     - 0.6384
     - -0.12
     - -1.653
     - 9
     - 0.496
     - +0.209
     - -0.496
   * - ff_hbt_wcs_hot
     - 9
     - kit
     - 0.6385
     - +0.00
     - -1.794
     - 10
     - 0.336
     - +0.123
     - -0.336
   * - ff_hbt_wcs_hot
     - 9
     - ibenp x0.5
     - 0.6425
     - +4.04
     - -2.852
     - 16
     - 1.030
     - +0.541
     - -1.030
   * - ff_hbt_wcs_hot
     - 9
     - ibenp x2
     - 0.6307
     - -7.80
     - +0.274
     - -2
     - 0.936
     - -0.740
     - +0.936
   * - ff_hbt_wcs_hot
     - 9
     - ibeip x0.5
     - 0.6400
     - +1.48
     - -2.182
     - 12
     - 0.822
     - +0.304
     - -0.822
   * - ff_hbt_wcs_hot
     - 9
     - ibeip x2
     - 0.6357
     - -2.74
     - -1.072
     - 6
     - 0.463
     - -0.249
     - +0.463
   * - ff_hbt_wcs_hot
     - 9
     - iben x0.5
     - 0.6385
     - +0.06
     - -1.810
     - 10
     - 0.362
     - +0.114
     - -0.362
   * - ff_hbt_wcs_hot
     - 9
     - iben x2
     - 0.6384
     - -0.12
     - -1.761
     - 10
     - 0.282
     - +0.142
     - -0.282

.. END OF TABLE
