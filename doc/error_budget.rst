Error budget
============

The budget splits the reading error into its shares at each corner, using the Verilog-A model with the parameters
that the model bench fits at that corner on the extracted core (unit runs of each HBT group and resistor, and the
generator run at the nominal code). The model reads within 0.08 C of the transistors at every corner (the
model_agreement row), so its shares stand for the circuit's.

We split two kinds of share:

- Systematic shares move the reading at every sample alike. Each is the shift of the reading when the corner's
  parameters of one kind (the HBT unit laws, the resistors' values and temperature coefficients, or the mirror
  ratios and the amplifiers' systematic offsets) are set into the typical card. The typical card's own error is
  the conversion's residual (curvature), and what the three kinds leave of the whole corner's shift is listed as
  their interaction. Systematic shares add with their signs.
- Random shares are sigmas over 500 mismatch samples with one source drawn at a time (every HBT instance's area,
  every mirror unit, every resistor unit, the OTA's offset and each buffer's offset), as in the model's 1000-sample
  run (``doc/model_samples.rst``). Random shares add as the root of the sum of squares. Beside their sum stands the
  sigma of 500 samples with every source drawn together.

Each share is given for the error before trim at 27 C (nominal code) and for the signed error after the one-point
trim at both ends of the range, where the trimmed error is largest. The run is ``make budget``, after
``make model-samples``, on the present sizes (Q1 as 256 Nx=2 instances, Q2 as 256 Nx=1 at four times Ipt through
a P1 of sixteen units, the 4u x 6.3u rhigh unit, the 90/2 buffer pair and the OTA with 12 pair instances a side),
with the model's cards from the model bench on the extracted core as built. It took 4.2 minutes.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Share
     - Corner
     - Before trim, 27 C (C)
     - After trim, -20 C (C)
     - After trim, 85 C (C)
   * - curvature and typical residual
     - tt
     - -0.034
     - -0.005
     - -0.059
   * - HBT spread
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - resistor spread
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - mirror and offsets, systematic
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - interaction
     - tt
     - +0.000
     - +0.000
     - +0.000
   * - HBT area mismatch
     - tt
     - sigma 0.734
     - sigma 0.057
     - sigma 0.078
   * - mirror mismatch
     - tt
     - sigma 0.325
     - sigma 0.047
     - sigma 0.051
   * - resistor mismatch
     - tt
     - sigma 0.307
     - sigma 0.048
     - sigma 0.052
   * - OTA offset
     - tt
     - sigma 0.621
     - sigma 0.137
     - sigma 0.130
   * - vb buffer offset
     - tt
     - sigma 0.146
     - sigma 0.049
     - sigma 0.057
   * - vptat buffer offset
     - tt
     - sigma 0.165
     - sigma 0.058
     - sigma 0.056
   * - sum of systematic shares; root sum of squares of the random ones
     - tt
     - -0.034; sigma 1.083
     - -0.005; sigma 0.180
     - -0.059; sigma 0.186
   * - whole model at the corner; sigma of all sources drawn together
     - tt
     - -0.034; sigma 1.091
     - -0.005; sigma 0.146
     - -0.059; sigma 0.144
   * - curvature and typical residual
     - slow_cold
     - -0.034
     - -0.005
     - -0.059
   * - HBT spread
     - slow_cold
     - -1.011
     - +0.060
     - -0.013
   * - resistor spread
     - slow_cold
     - +0.644
     - -0.261
     - +0.323
   * - mirror and offsets, systematic
     - slow_cold
     - -0.001
     - -0.006
     - +0.012
   * - interaction
     - slow_cold
     - +0.005
     - -0.011
     - -0.007
   * - HBT area mismatch
     - slow_cold
     - sigma 0.688
     - sigma 0.058
     - sigma 0.075
   * - mirror mismatch
     - slow_cold
     - sigma 0.351
     - sigma 0.046
     - sigma 0.050
   * - resistor mismatch
     - slow_cold
     - sigma 0.330
     - sigma 0.047
     - sigma 0.051
   * - OTA offset
     - slow_cold
     - sigma 0.583
     - sigma 0.134
     - sigma 0.121
   * - vb buffer offset
     - slow_cold
     - sigma 0.155
     - sigma 0.049
     - sigma 0.054
   * - vptat buffer offset
     - slow_cold
     - sigma 0.182
     - sigma 0.059
     - sigma 0.058
   * - sum of systematic shares; root sum of squares of the random ones
     - slow_cold
     - -0.397; sigma 1.050
     - -0.224; sigma 0.178
     - +0.256; sigma 0.178
   * - whole model at the corner; sigma of all sources drawn together
     - slow_cold
     - -0.397; sigma 1.031
     - -0.224; sigma 0.136
     - +0.256; sigma 0.143
   * - curvature and typical residual
     - fast_hot
     - -0.034
     - -0.005
     - -0.059
   * - HBT spread
     - fast_hot
     - +0.882
     - -0.048
     - +0.083
   * - resistor spread
     - fast_hot
     - -0.680
     - +0.275
     - -0.373
   * - mirror and offsets, systematic
     - fast_hot
     - +0.001
     - +0.007
     - -0.013
   * - interaction
     - fast_hot
     - +0.004
     - -0.013
     - -0.009
   * - HBT area mismatch
     - fast_hot
     - sigma 0.715
     - sigma 0.064
     - sigma 0.078
   * - mirror mismatch
     - fast_hot
     - sigma 0.281
     - sigma 0.049
     - sigma 0.050
   * - resistor mismatch
     - fast_hot
     - sigma 0.341
     - sigma 0.051
     - sigma 0.053
   * - OTA offset
     - fast_hot
     - sigma 0.640
     - sigma 0.141
     - sigma 0.130
   * - vb buffer offset
     - fast_hot
     - sigma 0.153
     - sigma 0.049
     - sigma 0.057
   * - vptat buffer offset
     - fast_hot
     - sigma 0.160
     - sigma 0.057
     - sigma 0.060
   * - sum of systematic shares; root sum of squares of the random ones
     - fast_hot
     - +0.173; sigma 1.079
     - +0.216; sigma 0.186
     - -0.371; sigma 0.188
   * - whole model at the corner; sigma of all sources drawn together
     - fast_hot
     - +0.173; sigma 1.100
     - +0.216; sigma 0.148
     - -0.371; sigma 0.147
   * - curvature and typical residual
     - ss_hbt_bcs_cold
     - -0.034
     - -0.005
     - -0.059
   * - HBT spread
     - ss_hbt_bcs_cold
     - +0.882
     - -0.048
     - +0.083
   * - resistor spread
     - ss_hbt_bcs_cold
     - +0.644
     - -0.261
     - +0.323
   * - mirror and offsets, systematic
     - ss_hbt_bcs_cold
     - +0.000
     - -0.000
     - +0.001
   * - interaction
     - ss_hbt_bcs_cold
     - -0.004
     - +0.009
     - +0.006
   * - HBT area mismatch
     - ss_hbt_bcs_cold
     - sigma 0.737
     - sigma 0.062
     - sigma 0.084
   * - mirror mismatch
     - ss_hbt_bcs_cold
     - sigma 0.342
     - sigma 0.048
     - sigma 0.051
   * - resistor mismatch
     - ss_hbt_bcs_cold
     - sigma 0.344
     - sigma 0.046
     - sigma 0.049
   * - OTA offset
     - ss_hbt_bcs_cold
     - sigma 0.655
     - sigma 0.146
     - sigma 0.134
   * - vb buffer offset
     - ss_hbt_bcs_cold
     - sigma 0.157
     - sigma 0.050
     - sigma 0.057
   * - vptat buffer offset
     - ss_hbt_bcs_cold
     - sigma 0.162
     - sigma 0.057
     - sigma 0.057
   * - sum of systematic shares; root sum of squares of the random ones
     - ss_hbt_bcs_cold
     - +1.488; sigma 1.121
     - -0.305; sigma 0.188
     - +0.354; sigma 0.191
   * - whole model at the corner; sigma of all sources drawn together
     - ss_hbt_bcs_cold
     - +1.488; sigma 1.093
     - -0.305; sigma 0.163
     - +0.354; sigma 0.162
   * - curvature and typical residual
     - ff_hbt_wcs_hot
     - -0.034
     - -0.005
     - -0.059
   * - HBT spread
     - ff_hbt_wcs_hot
     - -1.011
     - +0.060
     - -0.013
   * - resistor spread
     - ff_hbt_wcs_hot
     - -0.680
     - +0.275
     - -0.373
   * - mirror and offsets, systematic
     - ff_hbt_wcs_hot
     - +0.000
     - -0.000
     - +0.003
   * - interaction
     - ff_hbt_wcs_hot
     - -0.005
     - +0.015
     - +0.011
   * - HBT area mismatch
     - ff_hbt_wcs_hot
     - sigma 0.729
     - sigma 0.059
     - sigma 0.076
   * - mirror mismatch
     - ff_hbt_wcs_hot
     - sigma 0.320
     - sigma 0.049
     - sigma 0.051
   * - resistor mismatch
     - ff_hbt_wcs_hot
     - sigma 0.295
     - sigma 0.049
     - sigma 0.052
   * - OTA offset
     - ff_hbt_wcs_hot
     - sigma 0.593
     - sigma 0.129
     - sigma 0.125
   * - vb buffer offset
     - ff_hbt_wcs_hot
     - sigma 0.155
     - sigma 0.050
     - sigma 0.057
   * - vptat buffer offset
     - ff_hbt_wcs_hot
     - sigma 0.171
     - sigma 0.058
     - sigma 0.058
   * - sum of systematic shares; root sum of squares of the random ones
     - ff_hbt_wcs_hot
     - -1.730; sigma 1.061
     - +0.343; sigma 0.175
     - -0.432; sigma 0.182
   * - whole model at the corner; sigma of all sources drawn together
     - ff_hbt_wcs_hot
     - -1.730; sigma 1.072
     - +0.343; sigma 0.140
     - -0.432; sigma 0.138

.. list-table::
   :header-rows: 1

   * - Option
     - Untrimmed sigma at 27 C (C)
     - Nominal plus 4 sigma (C)
     - Stretch worst of 500 (C)
     - Stretch yield
     - All 30 pass
   * - as built
     - 1.072
     - 6.02
     - 5.31
     - 81.6%
     - 0.2%
   * - rppd units of 4 times the area
     - 1.044
     - 5.91
     - 5.15
     - 81.4%
     - 0.2%
   * - OTA pair and load of twice the area
     - 0.980
     - 5.65
     - 5.08
     - 83.6%
     - 0.5%
   * - mirror units of twice the area
     - 1.051
     - 5.93
     - 5.37
     - 82.0%
     - 0.3%
   * - Q1 as 512 instances of Nx=1
     - 1.016
     - 5.79
     - 5.05
     - 80.4%
     - 0.1%
   * - Q1 as 512 and Q2 as 128 instances at twice their current
     - 1.117
     - 6.20
     - 5.44
     - 78.2%
     - 0.1%
   * - all of the above
     - 0.977
     - 5.64
     - 5.23
     - 79.4%
     - 0.1%

.. list-table::
   :header-rows: 1

   * - Qd instances (Nx=8)
     - Corner
     - n = 2 term of Qd
     - Untrimmed at 27 C, nominal (C)
     - Trimmed, nominal (C)
     - Trimmed, worst of 100 (C)
   * - 24
     - slow_cold
     - x1
     - -0.856
     - 0.103
     - 0.583
   * - 24
     - slow_cold
     - x2
     - +0.616
     - 0.983
     - 1.538
   * - 24
     - ss_hbt_bcs_cold
     - x1
     - +1.801
     - 0.626
     - 1.069
   * - 24
     - ss_hbt_bcs_cold
     - x2
     - +3.003
     - 1.453
     - 1.858
   * - 36
     - slow_cold
     - x1
     - -0.585
     - 0.183
     - 0.582
   * - 36
     - slow_cold
     - x2
     - +1.483
     - 1.463
     - 1.914
   * - 36
     - ss_hbt_bcs_cold
     - x1
     - +1.648
     - 0.579
     - 0.939
   * - 36
     - ss_hbt_bcs_cold
     - x2
     - +3.380
     - 1.758
     - 2.238
   * - 48
     - slow_cold
     - x1
     - -0.364
     - 0.309
     - 0.959
   * - 48
     - slow_cold
     - x2
     - +2.226
     - 1.890
     - 2.533
   * - 48
     - ss_hbt_bcs_cold
     - x1
     - +1.522
     - 0.407
     - 0.999
   * - 48
     - ss_hbt_bcs_cold
     - x2
     - +3.739
     - 1.848
     - 2.439

.. END OF TABLE

Reading the budget
------------------

- Before trim, the HBT area mismatch of Q1 against Q2 is the largest share at every corner (sigma 0.69 to 0.74 C,
  against 1.02 to 1.12 C with Q2 as 64 units), then the OTA's offset (0.58 to 0.66 C), the mirror (0.28 to 0.35 C),
  the resistor mismatch (0.30 to 0.34 C) and each buffer's offset (0.15 to 0.18 C). The HBT corners and the resistor corners move the reading by about 1 C
  and 0.7 C. Where they are tied, as in the limits file, they cancel to within 0.4 C. At the crossed corners they
  add, to +1.488 C at ss_hbt_bcs_cold and -1.730 C at ff_hbt_wcs_hot.
- After trim, the resistor corners (Rf/Rpt drifting with temperature) are the largest systematic share (0.26 to
  0.37 C at the ends) and the OTA's offset the largest random one (sigma 0.12 to 0.15 C). Every share is small
  against the 2.0 C limit.
- Before trim, the random shares add up to within 3% of the sigma with every source drawn together, so the
  sources are nearly independent. After trim, each share also carries the rounding of the trim step (about 0.05 C
  sigma, the floor of the smaller shares), so their root sum is 15 to 32% above the sigma drawn together. The
  typical card's own residual (0.034 C at 27 C, 0.059 C at 85 C) is the model's, and is larger than the
  transistors' 0.009 C because the model agrees with them to 0.07 C at tt.

The second table weighs design options for the untrimmed stretch row (3 C over the whole range before trim) on the
model at ff_hbt_wcs_hot, each by scaling the sigma of its source as its area or count would (none of them is
built). At that crossing the nominal reading is already 1.73 C off at 27 C before trim, so about four samples in
five meet 3 C whatever the option (81.6% as built, 78.2% to 83.6% with the options). There the corner's systematic
shift, not the matching, decides the row.

Sizing for the margin before trim
---------------------------------

The target is the untrimmed reading at 27 C at nominal matching plus four sigma of the model's 1000 samples, within
6.3 C at both crossed corners. On the core before option d3 was built, ``make model-samples`` gave +1.488 + 4 x
1.377 = +7.00 C at ss_hbt_bcs_cold and -1.730 - 4 x 1.325 = -7.03 C at ff_hbt_wcs_hot. At 6.3 C the sigma must come
down to 1.20 C at the ss crossing and 1.14 C at the ff crossing. By that core's shares, only the HBT pair (1.09 to
1.12 C) and the OTA (0.58 to 0.67 C) were large enough to give that. The mirror, the resistors and the buffers
together come to about 0.5 C, and halving all of their variances gains about 0.05 C of sigma.

``make sizes`` (``tsense/sizing.py``) runs each option on the model at both crossings, with 1000 samples drawn from
the corner's own seed and the nominal card at nominal matching. An option changes the card and the draws as the new
sizes would:

- The HBT counts set how many 10% area draws each group averages, and the card's unit counts. The kit draws each
  npn13G2 instance's area with the same 10% whatever its Nx, so a wider Nx gains nothing in matching. A wider Nx
  scales the card's IS with Nx and keeps the other fitted terms (n, xti, eg) of today's Nx.
- A mirror leg with more units keeps today's unit current. Its ratio to P2 (m1, m3, m4 and their slopes) scales
  with its units, and each unit is drawn with today's unit sigma.
- Rpt as two stacks in parallel halves the card's rpt and doubles rf_groups so that Rf stays ten stacks. Rpt is
  drawn as the parallel of two drawn stacks.
- A larger OTA pair and load, buffer pair, mirror unit or rppd unit scales its spread as one over the square root
  of its area, as the options of ``make budget`` do.

Every figure of the first table comes from the model before trim, except the trimmed worst, which is the largest
error after the one-point trim over the 1000 samples. The supply current adds each added mirror unit at today's
unit current (0.5 uA for P1 and P2) to the 32.3 uA measured at tt. The added areas are the drawn core's pitches for
the HBTs (7.11 um rows, 6.3 um an Nx=1 instance and 1.85 um more an emitter) and the mirror rows (3.0 um x 32.68 um),
and W x L of the devices for the resistors, the OTA and the buffers. They leave out wiring, rings and the wider
cascodes that the doubled legs need. Q1's Vbe change is the model's ve against the as-built card at 27 C. Both
tables are from one run of ``make sizes`` on the core before option d3 was built (Q2 as 64 units, P1 as four), with
the cards of that core, and took 3.1 minutes on two cores. ``make sizes`` refuses to run on another core.

.. SIZING TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Option
     - Crossing
     - Untrimmed at 27 C, nominal (C)
     - Sigma of 1000 (C)
     - Nominal plus 4 sigma (C)
     - Trimmed, nominal (C)
     - Trimmed, worst of 1000 (C)
     - Q1 Vbe change at 27 C (mV)
   * - as built
     - ss_hbt_bcs_cold
     - +1.488
     - 1.377
     - +7.00
     - 0.354
     - 0.846
     - +0.0
   * - as built
     - ff_hbt_wcs_hot
     - -1.730
     - 1.325
     - -7.03
     - 0.432
     - 0.912
     - +0.0
   * - a
     - ss_hbt_bcs_cold
     - +1.488
     - 1.219
     - +6.36
     - 0.354
     - 0.926
     - +0.0
   * - a
     - ff_hbt_wcs_hot
     - -1.730
     - 1.133
     - -6.26
     - 0.432
     - 1.022
     - +0.0
   * - b
     - ss_hbt_bcs_cold
     - +1.488
     - 1.115
     - +5.95
     - 0.354
     - 0.792
     - +0.0
   * - b
     - ff_hbt_wcs_hot
     - -1.730
     - 1.044
     - -5.91
     - 0.432
     - 0.886
     - +0.0
   * - c
     - ss_hbt_bcs_cold
     - +1.504
     - 1.296
     - +6.69
     - 0.369
     - 0.885
     - -18.4
   * - c
     - ff_hbt_wcs_hot
     - -1.712
     - 1.307
     - -6.94
     - 0.414
     - 0.915
     - -18.4
   * - d1
     - ss_hbt_bcs_cold
     - +1.488
     - 1.216
     - +6.35
     - 0.354
     - 0.932
     - +0.0
   * - d1
     - ff_hbt_wcs_hot
     - -1.730
     - 1.157
     - -6.36
     - 0.432
     - 0.886
     - +0.0
   * - d2
     - ss_hbt_bcs_cold
     - +1.488
     - 1.123
     - +5.98
     - 0.354
     - 0.841
     - +0.0
   * - d2
     - ff_hbt_wcs_hot
     - -1.730
     - 1.067
     - -6.00
     - 0.432
     - 0.834
     - +0.0
   * - d3
     - ss_hbt_bcs_cold
     - +1.488
     - 1.135
     - +6.03
     - 0.354
     - 0.951
     - +0.0
   * - d3
     - ff_hbt_wcs_hot
     - -1.730
     - 1.070
     - -6.01
     - 0.432
     - 0.928
     - +0.0
   * - d4
     - ss_hbt_bcs_cold
     - +1.488
     - 1.108
     - +5.92
     - 0.354
     - 0.863
     - +0.0
   * - d4
     - ff_hbt_wcs_hot
     - -1.730
     - 1.108
     - -6.16
     - 0.432
     - 0.929
     - +0.0
   * - d5
     - ss_hbt_bcs_cold
     - +1.488
     - 1.161
     - +6.13
     - 0.354
     - 0.940
     - +0.0
   * - d5
     - ff_hbt_wcs_hot
     - -1.730
     - 1.101
     - -6.13
     - 0.432
     - 0.943
     - +0.0
   * - d6
     - ss_hbt_bcs_cold
     - +1.488
     - 1.244
     - +6.47
     - 0.354
     - 0.812
     - +0.0
   * - d6
     - ff_hbt_wcs_hot
     - -1.730
     - 1.204
     - -6.55
     - 0.432
     - 0.846
     - +0.0

.. list-table::
   :header-rows: 1

   * - Option
     - Change
     - Supply at tt (uA)
     - Added HBT area (um2)
     - Added mirror area (um2)
     - Added resistor area (um2)
     - Other added area (um2)
     - Worst reach (C)
     - Within 6.3 C
   * - as built
     - Q1 256 Nx=2, Q2 64 Nx=1, P1 and P2 4 units, Rpt one stack
     - 32.3
     - 0
     - 0
     - 0
     - 0
     - -7.03
     - no
   * - a
     - Q1 256 Nx=4, Q2 128, twice Ipt (P1 and P2 8 units, Rpt two stacks in parallel)
     - 36.3
     - 9601
     - 784
     - 121
     - 0
     - +6.36
     - no
   * - b
     - a, and the OTA pair and load at twice the area
     - 36.3
     - 9601
     - 784
     - 121
     - 4800
     - +5.95
     - yes
   * - c
     - Q1 128 Nx=8, Q2 128, Ipt as built
     - 32.3
     - 5551
     - 0
     - 0
     - 0
     - -6.94
     - no
   * - d1
     - Q2 128 at twice its current (P1 8 units), Q1 and Rpt as built
     - 34.3
     - 2867
     - 392
     - 0
     - 0
     - -6.36
     - no
   * - d2
     - d1, and the OTA pair and load at twice the area
     - 34.3
     - 2867
     - 392
     - 0
     - 4800
     - -6.00
     - yes
   * - d3
     - Q2 256 at four times its current (P1 16 units), Q1 and Rpt as built
     - 38.3
     - 8600
     - 1176
     - 0
     - 0
     - +6.03
     - yes
   * - d4
     - Q2 192 at three times its current (P1 12 units), Q1 and Rpt as built
     - 36.3
     - 5734
     - 784
     - 0
     - 0
     - -6.16
     - yes
   * - d5
     - d1, and the mirror units and buffer pairs at twice the area, rppd units at four times
     - 34.3
     - 2867
     - 1765
     - 3158
     - 880
     - +6.13
     - yes
   * - d6
     - no HBT change: OTA pair and load, mirror units and buffer pairs at twice the area, rppd units at four times
     - 32.3
     - 0
     - 1373
     - 3158
     - 5680
     - -6.55
     - no

.. END OF SIZING TABLE

Reading the options
-------------------

- Option a (Q1 as 256 Nx=4 and Q2 as 128 at twice Ipt) brings the area-ratio sigma from 1.40% to 1.08% and reaches
  6.36 C at the ss crossing, just short of the target. Option b adds the OTA at twice the area and reaches 5.95 C
  and 5.91 C.
- Option c (Q1 as 128 Nx=8 and Q2 as 128 at today's current) halves both current densities. Q1's Vbe drops by
  18.4 mV at 27 C and by 21.9 mV at 85 C. Q1's Vbe at fast_hot and 3.0 V is already below the card's fitted
  range, so it must not drop further. The reading gains only 0.1 to 0.3 C.
- Running Q2 alone at a higher current (options d1, d3 and d4) gives the same area-ratio sigma as a larger Q1, with
  Q1, Rpt, P2, P3 and P4 as built. Q2 keeps today's current density and the ratio stays 8, since P1 carries twice,
  three or four times P2's current. Option d1 (Q2 as 128) matches option a within the sampling noise for half the
  added current and less than a third of its HBT area.
- Option d3 (Q2 as 256 at four times its current, sigma 0.88%) reaches 6.03 C and 6.01 C, and d4 (Q2 as 192) 5.92 C
  and 6.16 C. Options d2 (d1 and the OTA at twice the area) and d5 (d1 and every smaller share enlarged) reach
  6.00 C and 6.13 C at the worse crossing.
- The larger passives and amplifiers alone (option d6) reach 6.47 C and 6.55 C, short of the target.
- No option moves the trimmed error past 1.03 C of the 2.0 C limit.

The model holds no term that depends on the core's current apart from the HBT unit laws, so an option that keeps
every current density keeps the nominal reading to the last digit. It leaves out the P1 and P2 cascodes at a larger
current (their Vsd would move the mirror's systematic ratio unless they are widened with the leg), the larger
current in the emitter bus, the loop's poles with Rpt halved or with larger arrays on va and vr, any Nx dependence
of the kit's HBT beyond IS, and the gradients of a larger array. A sigma from 1000 samples is uncertain by about
2.2%, about 0.1 C of the reach, and each option draws its own stream, so options closer than 0.1 C are not told
apart. Option d4 at the ss crossing below d3 is such a case.

Option d3 is built. It met the target at both crossings with 0.27 C to spare on this study, adds 6.0 uA (38.3 uA
at tt against the 45 uA limit), 192 Nx=1 instances and twelve P1 rows, and keeps Q1, Rpt, the trim string and the
OTA as built. Its costs outside the model are four P1 cascodes in place of one and an extracted core of 669 npn13G2 against 477, which lengthens every
sign-off run of the core. Option d4 costs 64 fewer instances and 2 uA less and still meets the target, but by
0.14 C, within twice the sampling noise. Options d2 and d5 meet it with the least added current and HBT area. Option
d2 needs the larger OTA that stalled the Gray-order code sweep at the ss crossing. Option d5 doubles the mirror's
gate load on pg, which once set a low pole in the loop, and widens the buffers' input pairs, and it meets the target
by 0.17 C.
