tsense datasheet
================

tsense is the die-temperature sensor front end of an image sensor on IHP SG13G2. It drives two buffered voltages
into the sensor's column ADC: VB, the base-emitter voltage of an HBT (Q3) whose process spread a deep-saturated HBT
(Qd) on the same node reduces, and VPTAT, a PTAT voltage whose gain a 7-bit code on static pins trims. The ADC
digitises both outputs and the conversion below turns them into degrees. Production trims once, at 27 C. The
compensation by Qd follows "BJT Process Spread Compensation Utilizing Base Recombination Current in Standard CMOS"
(IEEE Electron Device Letters, vol. 36, no. 11, November 2015), sections II-B and III.

The IP holds no synthesised logic. The static code is decoded by the transistor mux of the trim cell, so the
specification's logic checks have nothing to judge, and the sign-off tool reports them as not applicable.

Block diagram
-------------

::

   vdd ──┬───────────────────────────────────────────────────────────────────────────────┐
         │   core (drawn)                           corebias: Mn, Miller capacitor,        │
   startup ─kick─► ng ─ Mn ─► Pd ─ pg ─► P1 P2 P3 P4 P5   cascode bias resistor, ibias diode
         │         ▲                     │  │  │  │  └─ ibias ─► OTA tail, buffer bias
         │  ota ───┘ (5T, PMOS input)    │  │  │  └──── iptat ─► Rf + 128-tap string + tap mux ─► buffer ─► vptat
         │   +▲  -▲                      │  │  └─ vbcore: Q3 ‖ Qd (saturated) ───────────────────► buffer ─► vb
         │    │   └── vr ◄── Rpt ◄── ve ── Q1 (256 x Nx=2), diode ◄┘ │
         │    └────── va ◄─────────────── Q2 (256 x Nx=1), diode ◄───┘
   vss ──┴────────────────────────────────────────────────────────────────────────────────
   trim6..trim0 (static, two's complement, weak pull-downs) ──► trim

The core (Q1, Q2, Q3, Qd and the cascoded PMOS mirror) is drawn common-centroid, 270 x 200 um
(``doc/core_layout.png``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - trim6 .. trim0
     - input
     - vdd CMOS, static
     - trim code, two's complement, all low is the nominal code; an open pin reads 0
   * - vb
     - output
     - 0.539 to 0.703 V from -20 to 85 C (tt, slow_cold, fast_hot)
     - buffered VB for the ADC's sampling capacitor
   * - vptat
     - output
     - 0.492 to 0.711 V at the nominal code from -20 to 85 C; about 6.6% less or more at the ends of the code range
     - buffered VPTAT for the ADC's sampling capacitor

The output levels come from the generator run of the model bench (``make model-samples``, which runs the model
bench at the three corners) on the extracted core, before trim.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Source
   * - Supply
     - 3.0 to 3.6 V
     - specification; every corner of sign-off sits at one end (tt 3.3 V)
   * - Die temperature
     - -20 to 85 C
     - specification
   * - Load on each output
     - 0.5 to 3 pF for a phase margin of at least 60 deg at every corner; 4 pF leaves 57.8 to 59.2 deg at fast_hot
     - ``make buffer-loads`` (doc/buffer_loads.rst), extracted core
   * - Trim pin held high
     - draws 0.29, 0.25 and 0.21 uA at -20, 27 and 85 C at tt, 0.21, 0.18 and 0.15 uA at slow_cold, 0.40, 0.34
       and 0.28 uA at fast_hot
     - ``make pin-current``, extracted core, cells of commit 9451618
   * - Trim pin left open
     - reads 0 (0 V at every corner at -20, 27 and 85 C)
     - ``make pin-current``, extracted core, cells of commit 9451618

Electrical characteristics
--------------------------

Every row of the specification's limits file, from the whole sign-off run (``bash .ci/run`` on a fresh clone of
commit 9451618 with an empty HOME, which runs ``signoff run signoff/tsense.toml``). The core is the extracted
netlist of the drawn core and every other block its schematic. "Typ" is the tt corner at nominal matching (a range
where the row has several runs there: both temperatures and ramps, or both outputs); "min" and "max" span the three
corners and, where a row is sampled, 10 or 30 fixed-seed mismatch samples. "Before trim" is the nominal code,
"after trim" the code of the one-point trim at 27 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Trim
   * - trimmed_error (C)
     - 0.051
     - 0.009
     - 0.652
     - at most 2.0
     - after
   * - untrimmed_error at 27 C (C)
     - -2.31
     - 0.001
     - 1.82
     - -7 to 7
     - before
   * - untrimmed_error_stretch, -20 to 85 C (C)
     - 0.19
     - 0.009
     - 2.65
     - at most 3 (stretch)
     - before
   * - trim_span, each way (C)
     - 10.48
     - 10.66
     - 10.88
     - at least 10
     -
   * - trim_step (C)
     - 0.182
     - 0.185
     - 0.190
     - at most 0.2
     -
   * - supply_shift, 3.0 to 3.6 V (C)
     - 0.0002
     - 0.0005
     - 0.0081
     - at most 0.5
     - before
   * - supply_current, code 0 to code -1 (uA)
     -
     - 38.3 (code 0) to 40.1 (code -1)
     -
     - at most 45
     -
   * - startup_settle (us)
     - 21.2
     - 27.4 to 56.6
     - 58.1
     - at most 100
     - before
   * - vce_max of any npn13G2 (V)
     - 0.54
     - 0.54 to 0.72
     - 0.72
     - at most 1.5
     -
   * - ptat_startup, ramps and release (us)
     - 41.7
     - 46.7 to 48.2
     - 50.6
     - at most 100
     -
   * - sampling_settle, 2 pF switched in (us)
     - 0.84
     - 0.96 to 1.00
     - 1.36
     - at most 2
     - before
   * - core_loop_pm (deg)
     - 56.6
     - 63.7
     - 68.6
     - at least 45
     -
   * - buffer_pm, 2 pF (deg)
     - 69.3
     - 81.9 to 83.2
     - 93.4
     - at least 60
     -
   * - ota_offset, sigma of 30 samples (mV)
     -
     - 0.200
     -
     - at most 0.3
     -
   * - vb_spread_ratio, HBT corners (stretch)
     -
     - 1.96
     -
     - at least 1.8
     -
   * - model_agreement (C)
     - 0.068
     - 0.068
     - 0.078
     - at most 0.3
     - both

supply_current is the specification's row at the nominal code, with every code pin low, and
supply_current_pins_high is our row with every pin tied to the supply through 1 kOhm (code -1). A pin held high adds
its pull-down's 0.25 uA at 27 C and a low pin nothing, so code -1 draws the most and every code stays within 45 uA.

model_agreement compares the Verilog-A model with the transistors over the 1 C sweeps at the nominal code and at
the trim code, at each corner, on the extracted core. ``make model-samples`` runs the same bench again for the
model's cards and gave the same figures.

Over 1000 mismatch samples a corner the model gives the distributions in ``doc/model_samples.rst`` (model), and the
transistors' own 100-seed run at the two crossed corners (ss_hbt_bcs_cold and ff_hbt_wcs_hot) is in
``doc/trim_seeds.rst`` (extracted core): trimmed error worst 0.843 C, untrimmed error worst +3.87 C at 27 C, and
the untrimmed reading at nominal matching plus four sigma 5.83 C and 5.94 C against 7 C. ``doc/error_budget.rst``
splits the error into its shares (model, on the core as built).

Noise
-----

An estimate from ngspice .noise (``make noise``, doc/noise.rst, extracted core, nominal code), integrated from 1 Hz
to each buffer's closed-loop bandwidth (1.5 to 2.6 MHz). It leaves out the ADC's sampling noise and supply noise.

.. list-table::
   :header-rows: 1

   * - Output
     - tt
     - slow_cold
     - fast_hot
   * - vb (uV rms)
     - 127
     - 105
     - 159
   * - vptat (uV rms)
     - 213
     - 178
     - 261
   * - one reading (C rms)
     - 0.069
     - 0.063
     - 0.079

The poly resistors do make noise in the kit's models (a lone rppd or rhigh unit gives sqrt(4kTR)). They carry 7% of
the vb noise power and 16 to 18% of the vptat noise power.

Conversion and trim
-------------------

The ADC reports both outputs, and the reading is

::

   mu = VPTAT / (VB + VPTAT)
   T  = A mu + B + C mu^2,   A = 611.0429,  B = -283.1394,  C = 64.60845

A, B and C are fitted by ``make fit`` on the typical sweep of the extracted core at the nominal code (largest
residual 0.0073 C, ``tsense/coefficients.spice``). The one-point trim at 27 C goes as follows:

1. Hold the die at 27 C and apply each code in turn through the pins, letting each output settle (2 us after the
   sampling capacitor is switched in).
2. Convert each reading and keep the code whose reading lies closest to 27 C. The code is monotonic in the reading,
   so a search may stop once the tried codes bracket 27 C (``tsense/trim.py`` reads code 0 and both ends, then a
   window of five codes around the estimate).
3. Tie the pins to that code for the life of the part.

One code step moves the reading by at most 0.19 C, and the trim reaches at least 10.48 C each way from the nominal
code.

Caveats
-------

- Qd runs saturated (collector and emitter on vss), outside the npn13G2 model card's stated Vce range of 0.4 to
  2.0 V, and every HBT runs below the card's stated Vbe range of 0.65 to 0.96 V over most of the temperature range
  (Q1 down to 0.407 V at fast_hot and 85 C; ``make vbe-range``, doc/vbe_range.rst). The reading relies on the
  model's behaviour where it was not fitted to measurement. The PTAT share (vr - ve)/((kT/q) ln 8) rises from
  1.016 at -20 C to 1.034 at 85 C at every corner, and the typical fit absorbs it.
- VB leans on Qd's parasitic base current IBENP, which no HBT corner of the kit moves. With Qd's IBENP halved, VB
  moves +3.3 to +4.5 mV, the untrimmed reading -0.9 to -1.2 C and the trimmed error reaches 1.20 C. With it
  doubled, VB moves -6.4 to -8.6 mV, the untrimmed reading +1.7 to +2.3 C and the trimmed error reaches 2.02 C at
  85 C at slow_cold sample 9, over the 2.0 C limit (``make qd-sensitivity``, doc/qd_sensitivity.rst,
  extracted core at slow_cold, fast_hot and both crossings, nominal matching and sign-off sample 9). Of the 56
  cases of that record (IBENP, IBEIP and IBEN of Qd each halved and doubled, and the kit's card), 55 stay within
  2.0 C after trim.
- Part of the VB spread reduction is dilution: Qd draws 0.40 to 0.54 of Ipt at the HBT corners, mostly as IBENP,
  which does not follow the corners. VB spreads 14.05 mV with Qd open against 7.16 mV with Qd in place
  (vb_spread bench of the whole sign-off run).
- The untrimmed error over the whole range (the stretch row) is met at the sign-off corners and samples (2.65 C
  worst) and missed by 19 and 20 of the 100 seeds at the two crossed corners (4.10 C worst, doc/trim_seeds.rst).
  The trim removes it.

Plots
-----

``make plots`` draws the plots of ``doc/plots/`` from simulation data (doc/plots.rst names the run of each):
trimmed and untrimmed error against temperature over corners and samples, the trim transfer curve, VB with and
without Qd over the HBT corners, a power-up waveform, a sampling waveform and the drawn core.

.. image:: plots/errors.png
.. image:: plots/trim_transfer.png
.. image:: plots/vb_temperature.png
