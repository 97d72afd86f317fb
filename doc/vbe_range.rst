Vbe range
=========

Every HBT of the core runs at a few tens of nanoamperes an emitter: Q1 is 64 Nx=8 instances on ve and Q2 64 Nx=1
instances on va, each leg carrying Ipt (about 2 uA), while Q3 (4 Nx=1) and Qd (48 Nx=8, saturated, its base on the
same node) share vbcore. The kit states the npn13G2 model for a Vbe of 0.65 to 0.96 V ("Valid range for model" in
the header of npn13G2 in the kit's ``libs.tech/ngspice/models/sg13g2_hbt_mod.lib``, which also gives Vce 0.4 to
2.0 V and Ic below 3 mA per Nx). At these currents every device sits below that range over most of the
temperature range, and Qd runs at Vce = 0, outside the stated Vce range as well. There is no fix within the 45 uA
supply budget, since a Vbe of 0.65 V at 85 C would need about 30 times the current in Q3 and about 2000 times in
Q1. The datasheet states it.

What was run
------------

``make vbe-range`` (``tsense/vbe_range.py``) runs ``benches/vbe_range.sp`` through ``signoff sim
benches/characterise.toml vbe_range`` at the three corners of the limits file with the supply set to 3.0 V
(``--at vdd=3``). The core is the extracted netlist of the drawn core and every other block its schematic, at the
nominal code, before trim, with nominal matching. The deck sweeps the temperature from 85 C down to -20 C in 5 C
steps, then takes a fresh operating point at 27 C. Every point is checked against the zero-current state (PTAT
share within 10% of 1). Q3's and Qd's Vbe are the same node voltage (vbcore). The run took 77 s wall and 1.7 min
of CPU on two workers.

Results
-------

The first table gives each HBT's Vbe and how far the lowest of them lies below 0.65 V. The second gives the PTAT
share, (vr - ve)/((kT/q) ln 8), against temperature at each corner. The share rises from 1.016 at -20 C to 1.034
at 85 C at every corner, and the corners differ by less than 0.0002. The share lies above the card's NF (1.018)
and rises with temperature; we did not separate the model terms behind the rise. The conversion fitted at tt
absorbs it, and the trim bench sees it through the reading alone. A Vbe below the stated range means that the reading relies on the model's behaviour
where it was not fitted to measurement (the forward Gummel data of the card cover 0.3 to 1.04 V), so the absolute
curvature of VB should be treated as an estimate.

- Q1 is the lowest at every point, down to 0.407 V at fast_hot and 85 C (243 mV below the stated range).
- Q3 and Qd enter the range only at -20 C (0.70 V at every corner), and Q2 only at slow_cold and -20 C (0.654 V).
- At 27 C every HBT lies below the range at every corner.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Q1 Vbe (V)
     - Q2 Vbe (V)
     - Q3 Vbe (V)
     - Qd Vbe (V)
     - Lowest, below 0.65 V (mV)
   * - tt
     - -20
     - 0.603
     - 0.649
     - 0.702
     - 0.702
     - 47
   * - tt
     - 27
     - 0.519
     - 0.574
     - 0.631
     - 0.631
     - 131
   * - tt
     - 85
     - 0.411
     - 0.477
     - 0.540
     - 0.540
     - 239
   * - slow_cold
     - -20
     - 0.608
     - 0.654
     - 0.703
     - 0.703
     - 42
   * - slow_cold
     - 27
     - 0.524
     - 0.579
     - 0.632
     - 0.632
     - 126
   * - slow_cold
     - 85
     - 0.417
     - 0.484
     - 0.540
     - 0.540
     - 233
   * - fast_hot
     - -20
     - 0.601
     - 0.647
     - 0.701
     - 0.701
     - 49
   * - fast_hot
     - 27
     - 0.515
     - 0.571
     - 0.631
     - 0.631
     - 135
   * - fast_hot
     - 85
     - 0.407
     - 0.474
     - 0.541
     - 0.541
     - 243

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - tt
     - slow_cold
     - fast_hot
   * - -20
     - 1.0155
     - 1.0155
     - 1.0154
   * - -15
     - 1.0163
     - 1.0164
     - 1.0163
   * - -10
     - 1.0172
     - 1.0173
     - 1.0172
   * - -5
     - 1.0181
     - 1.0181
     - 1.0180
   * - 0
     - 1.0189
     - 1.0190
     - 1.0189
   * - 5
     - 1.0198
     - 1.0199
     - 1.0197
   * - 10
     - 1.0206
     - 1.0207
     - 1.0206
   * - 15
     - 1.0215
     - 1.0216
     - 1.0215
   * - 20
     - 1.0224
     - 1.0225
     - 1.0223
   * - 25
     - 1.0232
     - 1.0233
     - 1.0232
   * - 27
     - 1.0236
     - 1.0237
     - 1.0235
   * - 30
     - 1.0241
     - 1.0242
     - 1.0240
   * - 35
     - 1.0250
     - 1.0251
     - 1.0249
   * - 40
     - 1.0258
     - 1.0259
     - 1.0258
   * - 45
     - 1.0267
     - 1.0268
     - 1.0266
   * - 50
     - 1.0276
     - 1.0277
     - 1.0275
   * - 55
     - 1.0284
     - 1.0285
     - 1.0284
   * - 60
     - 1.0293
     - 1.0294
     - 1.0292
   * - 65
     - 1.0302
     - 1.0303
     - 1.0301
   * - 70
     - 1.0310
     - 1.0311
     - 1.0310
   * - 75
     - 1.0319
     - 1.0320
     - 1.0319
   * - 80
     - 1.0328
     - 1.0329
     - 1.0327
   * - 85
     - 1.0337
     - 1.0338
     - 1.0336

.. END OF TABLE
