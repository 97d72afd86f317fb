# tsense

tsense is the die-temperature sensor front end of an image sensor on IHP SG13G2. It gives the sensor's column ADC
two buffered voltages: VB, a base-emitter voltage whose process spread is reduced by a deep-saturated HBT (Qd),
and VPTAT, a PTAT voltage whose gain a 7-bit code on static pins trims. The ADC digitises both, and the conversion
turns their ratio into degrees. Production trims once, at 27 C. The circuit runs from 3.0 to 3.6 V on sg13_hv MOS.

The compensation by Qd follows "BJT Process Spread Compensation Utilizing Base Recombination Current in Standard
CMOS" (IEEE Electron Device Letters, vol. 36, no. 11, November 2015), sections II-B and III.

## Block diagram

```
 vdd ──┬──────────────────────────────────────────────────────────────────────────────┐
       │   core (drawn)                          corebias: Mn, Miller capacitor,       │
 startup ─kick─► ng ─ Mn ─► Pd ─ pg ─► P1 P2 P3 P4 P5   cascode bias resistor, ibias diode
       │         ▲                     │  │  │  │  └─ ibias ─► OTA tail, buffer bias
       │  ota ───┘ (5T, PMOS input)    │  │  │  └──── iptat ─► trim: Rf + 128-tap rppd string + tap mux ─► buffer ─► vptat
       │   +▲  -▲                      │  │  └─ vbcore: Q3 ‖ Qd (saturated, port qd) ────────────────────► buffer ─► vb
       │    │   └── vr ◄── rptat ◄── ve ── Q1 (256 x Nx=2), diode ◄┘ │
       │    └────── va ◄─────────────────── Q2 (256 x Nx=1), diode ◄─┘
 vss ──┴───────────────────────────────────────────────────────────────────────────────
 trim6..trim0 (static, two's complement, weak pull-downs) ──► trim
```

The core (Q1, Q2, Q3, Qd, their cascoded PMOS mirror with an off row at each end of its matched block, and 107 Nx=2
dummies) is drawn common-centroid in KLayout Python from the kit's PCells (`layout/core.py`, `make layout`),
270 x 200 um, and every row of the specification runs on its extracted netlist. The other blocks are schematics
with junction areas and estimated wire loads.

![drawn core](doc/core_layout.png)

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vss | supply | 0 V | ground and substrate |
| trim6 .. trim0 | input | vdd CMOS, static | trim code, two's complement, all low is the nominal code; an open pin reads 0 |
| vb | output | 0.54 to 0.70 V at tt from -20 to 85 C (benches/core_mirror.sp, schematic) | buffered VB for a 2 pF sampling capacitor |
| vptat | output | 0.45 to 0.80 V (planned range, not yet swept over every code and corner) | buffered VPTAT for a 2 pF sampling capacitor |

## Reading

The ADC reports both outputs, and the reading is

    mu = VPTAT / (VB + VPTAT),    T = A mu + B + C mu^2

with A, B and C in `tsense/coefficients.spice`, fitted by `make fit` on the typical sweep of the extracted core at the
nominal code. The one-point trim at 27 C picks the code whose reading lies closest to 27 C (`tsense/trim.py`).
The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, every row with its source, the
trim procedure for the integrator and the caveats.

## Model

`model/tsense.va` is a Verilog-A model of the whole IP for OpenVAF. It reads like the circuit's equations: the PTAT
loop holds the Vbe difference of Q2 and Q1 (each group a count of units, each unit its own fitted law) minus the
OTA's offset across Rpt, the mirror copies that current into Rf (ten Rpt stacks) and the taps that the pins select,
and Q3 carries what Qd leaves of P3's current. Each block's error is a parameter (group area errors, mirror
ratios, resistor ratios and temperature coefficients, the OTA's and each buffer's offset). The model bench
(`benches/model.py`) fits the unit laws, resistors, mirror ratios and offsets at each corner from unit runs and a
generator run of the extracted core, then runs the model and the transistors through the same trim search and 1 C
sweeps; the largest difference of their readings is the model_agreement row.

## Results

The figures below come from the last whole CI run (`bash .ci/run` on a fresh clone of commit 9451618 with an empty
HOME, on 8 cores). It ended green, 348 tests passed, and signoff/tsense.toml, signoff/core.toml and
signoff/crossed.toml each ended SIGNOFF PASS. It took 55.3 minutes of wall time and 18,164 s of CPU (5.05
core-hours), against the design targets of 30 minutes and 3 core-hours (signoff/pending, ci-time;
doc/design_notes.rst, Benches). On a machine with 2 cores that CPU alone would take about 2.5 hours, past CI's
2-hour limit.

The core is the extracted netlist of the drawn core (`parasitics = "c"`); every other block is its schematic with
junction areas and estimated wire loads. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives and HBT,
3.0 V, -20 C) and fast_hot (ff, bcs, 3.6 V, 85 C); sampled rows use 10 or 30 fixed-seed mismatch samples.
"Before trim" is the nominal code (all pins low), "after trim" the code of the one-point trim at 27 C. The sign-off
tool prints "met on the schematic" for these rows, because every block but the core is a schematic.

| Row | Limit | Worst | Where | Trim |
|---|---|---|---|---|
| trimmed_error | at most 2.0 C | 0.652 C | slow_cold sample 10 | after |
| trimmed_error_tt | at most 2.0 C | 0.009 C | tt | after |
| trimmed_error_corners | at most 2.0 C | 0.327 C | slow_cold | after |
| untrimmed_error | -7 to 7 C | -2.31 C | slow_cold sample 5 | before |
| untrimmed_error_stretch (stretch) | at most 3 C | 2.65 C | slow_cold sample 5 | before |
| trim_span | at least 10 C | 10.48 C | slow_cold | |
| trim_step | at most 0.2 C | 0.190 C | fast_hot | |
| supply_shift | at most 0.5 C | 0.008 C | fast_hot | before |
| supply_current | at most 45 uA | 38.3 uA | tt | |
| supply_current_pins_high (our row) | at most 45 uA | 40.06 uA | tt, every code pin tied high (code -1) | |
| startup_settle | at most 100 us | 58.1 us | fast_hot, 85 C, 10 us ramp | before |
| vce_max | at most 1.5 V | 0.724 V | fast_hot, -20 C, 10 us ramp | |
| ptat_startup | at most 100 us | 50.6 us | fast_hot, -20 C, 10 us ramp | |
| sampling_settle | at most 2 us | 1.36 us | slow_cold | before |
| core_loop_pm | at least 45 deg | 56.6 deg | fast_hot | |
| buffer_pm | at least 60 deg | 69.3 deg | fast_hot | |
| ota_offset | sigma at most 0.3 mV | 0.200 mV | tt, 30 samples | |
| vb_spread_ratio (stretch) | at least 1.8 | 1.96 | tt, HBT typ, bcs and wcs | |
| model_agreement | at most 0.3 C | 0.078 C | fast_hot | both |

All 12 start-up and all 12 ptat_startup runs gave figures. The power-up decks run on KLU, and ptat_startup takes its
DC reference point before the transient on Sparse from each source's final dc value. The trim bench's decks set
`noopiter`, and each temperature sweep runs as two halves from 25 C outward, on Sparse and then on KLU where one
fails; no deck of this run needed the second try. The planted faults were caught: the start-up kick (by
ptat_startup, 12 of 12 runs without a figure), the Rf unit (by model_agreement, 1.44 C at fast_hot), the
one-segment pull-downs (by supply_current_pins_high, 45.25 uA) and, in core.toml, the centroid fault. The same run
of `signoff run signoff/core.toml` took 1.6 minutes (DRC clean, LVS matched), and `signoff run
signoff/crossed.toml` 12.9 minutes:

| Row of signoff/crossed.toml | Limit | ss_hbt_bcs_cold | ff_hbt_wcs_hot |
|---|---|---|---|
| trimmed_error (after trim) | at most 2.0 C | 0.43 C | 0.37 C |
| untrimmed_error at 27 C (before trim) | -7 to 7 C | +1.52 C | -1.68 C |
| trim_span | at least 10 C | 10.48 C | 10.87 C |
| trim_step | at most 0.2 C | 0.182 C | 0.189 C |
| sampling_settle | at most 2 us | 1.35 us | 0.98 us |

The margin before trim at the crossed corners is the untrimmed reading at 27 C at nominal matching plus four sigma of
the mismatch samples, with a design target within 7 C (6.3 C on the model, which leaves room for the 7%
uncertainty of a sigma from 100 seeds). The model's figures come from `make model-samples` (1000 samples a corner,
doc/model_samples.rst) and the transistors' from `make trim-seeds` (100 seeds a crossed corner of another draw than
the sign-off's, doc/trim_seeds.rst), both on the extracted core as built here; all figures are before trim:

| Crossed corner | Nominal reading, model | Sigma, model | Nominal + 4 sigma, model | Nominal reading, transistors | Sigma, 100 seeds | Nominal + 4 sigma, transistors |
|---|---|---|---|---|---|---|
| ss_hbt_bcs_cold | +1.488 C | 1.135 C | +6.03 C | +1.515 C | 1.079 C | +5.83 C |
| ff_hbt_wcs_hot | -1.730 C | 1.070 C | -6.01 C | -1.684 C | 1.063 C | -5.94 C |

The 100 seeds also give a trimmed error of at most 0.843 C and an untrimmed error of at most +3.87 C at 27 C; the
stretch row (the whole nominal sweep within 3 C) is missed by 19 and 20 of the 100 seeds at the two crossings
(worst 4.10 C), and it gates nothing.

Records on the present core: model samples, trim seeds, the error budget (doc/error_budget.rst; its sizing
tables are from the core before Q2 became 256 units, as the page says), the Qd sensitivity record
(doc/qd_sensitivity.rst: 55 of 56 cases within 2.0 C after trim, the doubled IBENP case at slow_cold sample 9 at
2.021 C, in signoff/pending) and the crossings record (doc/crossings.rst: ten crossings, 69 figures met, and
loop_buffer at ff_wcs_hot without a figure after its operating point stalled, in signoff/pending). The noise,
buffer-load and Vbe-range records and the plots hold runs on earlier cores.

Our layout check in the same run: LU.b worst 11.8 um against 20 um, every matched group's centroid offset
0.000 um, and on the extracted netlist 256 x nx=2 on ve, 256 x nx=1 on va, 4 x nx=1 on vb, 48 x nx=8 on qd,
107 x nx=2 dummies on vss, and 16, 4 and 4 PMOS lines on s1, s2 and s4, one instance line a device, as in the
schematic.

## Sign-off

The project needs the `signoff` command, which judges the design against the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason, and SIGNOFF FAIL means that something failed that is not listed. Three configurations are run:

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/tsense.toml` | models | every row of the specification (`signoff/tsense.limits.toml`, a copy of the locked limits) at tt, slow_cold and fast_hot, on the extracted core with the other blocks as schematics, the Verilog-A model against the transistors, and the planted start-up and Rf-unit faults |
| `signoff/core.toml` | analog | the drawn core: DRC, LVS, extraction, its own row (the PTAT resistor voltage over (kT/q) ln 8 on the extracted netlist) and the planted centroid fault |
| `signoff/crossed.toml` | models | the project's own rows at the two crossings of the passives against the HBT (ss, 3.0 V, -20 C with res and cap wcs and HBT bcs; ff, 3.6 V, 85 C with res and cap bcs and HBT wcs), at nominal matching: trimmed error, untrimmed error at 27 C, trim span and step, and the sampling settle |

The IP holds no synthesised logic: the static trim code is decoded by the transistor mux of the trim cell, so the
specification's logic checks (logic, Liberty, timing arcs) have nothing to judge and are reported as not
applicable. Stretch rows are printed and gate nothing; both are met in the last whole run, and a stretch row
that is missed stands in `signoff/pending` with its figure.

Our own layout check (`make layout-check`, `layout/check.py`) measures LU.b, the wide-metal spacing rules, the
centroid of each matched group (Q1 against Q2, Q3 and Qd, and P1 against P2 and P4) from the drawn shapes and
their wiring, and the instance lines of each matched group in the extracted netlist against the schematic: the
npn13g2 lines and their nx on each net, and the mirror's PMOS lines on s1, s2 and s4. The kit draws one mismatch
sample per instance line, so a line with m > 1 in a matched group fails.

## Running

The machine needs ngspice and KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen, OpenVAF, `signoff`, GNU
make and Python 3 with the packages in `requirements.txt`. On a fresh machine:

    python3 -m pip install -r requirements.txt && make sweep    # typical reading sweep, before and after trim
    make test                                                    # the pytest cases

`make sweep` draws the core and runs the trim bench at the typical corner through `signoff sim`, on the extracted
core. `bash .ci/run` is what CI runs: it draws the core, runs the tests and the layout check, then `signoff run` on
each configuration in `signoff/`, and prints the open items.

These targets run outside CI and write the records named beside them:

| Target | Record |
|---|---|
| `make crossings` | doc/crossings.rst, the shortest bench of each block at ten crossings of process, passives, supply and temperature |
| `make trim-seeds` | doc/trim_seeds.rst, the trim bench at the two crossed corners at nominal matching and over 100 mismatch samples of another draw than the sign-off's, with the margin before trim |
| `make qd-sweep` | Icd/Ipt and VB against the sizes of Qd and Q3 at the HBT corners (printed) |
| `make fit` | tsense/coefficients.spice, the conversion refitted on the typical sweep of the extracted core |
| `make model-samples` | doc/model_samples.rst, the model bench at the three corners and the two crossed corners, then the model over 1000 mismatch samples a corner, with the margin before trim |
| `make budget` | doc/error_budget.rst, the error split into its shares at the five corners, the design options and Qd's size against its n = 2 current (after `make model-samples`) |
| `make qd-sensitivity` | doc/qd_sensitivity.rst, Qd's IBENP, IBEIP and IBEN at x0.5 and x2 at slow_cold, fast_hot and both crossed corners, at nominal matching and at sign-off sample 9 |
| `make vbe-range` | doc/vbe_range.rst, each HBT's Vbe against the model card's range |
| `make buffer-loads` | doc/buffer_loads.rst, the buffers' phase margin from 0.5 to 4 pF |
| `make noise` | doc/noise.rst, the noise of each output and of one reading, from .noise |
| `make pin-current` | the current into a trim pin held high and the level of an open pin, at -20, 27 and 85 C (printed) |
| `make plots` | doc/plots/ and doc/plots.rst, the datasheet's plots |
| `make layout-png` | doc/core_layout.png |

| Folder | Holds |
|---|---|
| cells/ | one block a file; `core.spice` and `trim.spice` are generated by the scripts beside them (`core_gen.py` reads the hand-written `core_template.spice`) |
| layout/ | `core.py`, which draws the core, and `check.py`, our own layout check |
| model/ | `tsense.va`, the Verilog-A model (OpenVAF; `make model`) |
| benches/ | ngspice decks and the command benches of the sign-off rows, and the crossing corners |
| tsense/ | the conversion, the trim procedure and the benches' measurements, and the records made outside CI |
| signoff/ | the sign-off configurations, the copy of the locked limits, and the open items |
| tests/ | pytest cases; `cases/` holds the inputs we wrote, `faults/` the planted faults |
| doc/ | datasheet, design review table, design notes, error budget, records of the runs outside CI, plots |
