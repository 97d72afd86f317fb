Model over 1000 mismatch samples
================================

The Verilog-A model (``model/tsense.va``) runs the one-point trim and the 1 C sweeps from -20 to 85 C over 1000
mismatch samples at each corner, in about a minute a corner. Its parameters at each corner come from the model
bench on the extracted core (unit runs of each HBT group and resistor, and the generator run at the nominal code).
The samples draw every device as the kit does:

- every npn13G2 instance's emitter area with 10% sigma (the kit's ``qarea``), so each HBT group's area error is
  the mean of its own instances (256 for Q1, 64 for Q2, 4 for Q3, 48 for Qd);
- every rhigh and rppd unit of Rpt and of the ten Rf groups, and the 64 string units below the nominal tap, each
  with the relative sigma of 200 copies of that unit run in the kit's mismatch models at the corner;
- every mirror unit of P1, P2, P3 and P4 with the current sigma of 200 copies at its own gate voltage and Vsd;
- the OTA's offset and each buffer's offset with the sigma of 100 copies of that block, each copy a follower at
  the input level the block sees in the circuit.

The trim code of each sample is the code whose reading at 27 C is closest to 27 C, from a sweep of all 128 codes.
This is the code that the trim search of ``benches/trim.py`` returns, since that search stops only once the tried
codes bracket 27 C. The errors are after trim (trimmed_error, the largest error of the 1 C sweep at the trim code)
and before trim (untrimmed_error at 27 C and untrimmed_error_stretch over the sweep, both at the nominal code).
Yield is the share of samples within the specification's limit of each row (2.0 C, 7 C and the stretch 3 C).

The run is ``make model-samples``. The transistors' own 100-seed run of the trim bench (``doc/trim_seeds.rst``)
stands beside it: trimmed error worst 0.815 C, untrimmed sigma 1.65 to 1.71 C, untrimmed worst 5.31 C at 27 C,
and the stretch row missed by 16 of 200 samples.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples
     - Mean (C)
     - Sigma (C)
     - Worst (C)
     - Yield
   * - trimmed_error
     - tt
     - 1000
     - 0.163
     - 0.096
     - 0.557
     - 100.0%
   * - untrimmed_error
     - tt
     - 1000
     - -0.022
     - 1.360
     - 4.732
     - 100.0%
   * - untrimmed_error_stretch
     - tt
     - 1000
     - 1.159
     - 0.838
     - 4.936
     - 95.8%
   * - trimmed_error
     - slow_cold
     - 1000
     - 0.323
     - 0.142
     - 0.892
     - 100.0%
   * - untrimmed_error
     - slow_cold
     - 1000
     - -0.379
     - 1.380
     - 5.126
     - 100.0%
   * - untrimmed_error_stretch
     - slow_cold
     - 1000
     - 1.344
     - 0.852
     - 5.293
     - 95.0%
   * - trimmed_error
     - fast_hot
     - 1000
     - 0.371
     - 0.155
     - 0.914
     - 100.0%
   * - untrimmed_error
     - fast_hot
     - 1000
     - 0.236
     - 1.335
     - 4.989
     - 100.0%
   * - untrimmed_error_stretch
     - fast_hot
     - 1000
     - 1.345
     - 0.801
     - 5.232
     - 95.7%
   * - trimmed_error
     - ss_hbt_bcs_cold
     - 1000
     - 0.414
     - 0.159
     - 0.846
     - 100.0%
   * - untrimmed_error
     - ss_hbt_bcs_cold
     - 1000
     - 1.533
     - 1.377
     - 5.780
     - 100.0%
   * - untrimmed_error_stretch
     - ss_hbt_bcs_cold
     - 1000
     - 2.093
     - 1.116
     - 5.794
     - 77.8%
   * - trimmed_error
     - ff_hbt_wcs_hot
     - 1000
     - 0.474
     - 0.147
     - 0.912
     - 100.0%
   * - untrimmed_error
     - ff_hbt_wcs_hot
     - 1000
     - -1.747
     - 1.325
     - -6.057
     - 100.0%
   * - untrimmed_error_stretch
     - ff_hbt_wcs_hot
     - 1000
     - 2.329
     - 1.099
     - 6.401
     - 72.5%

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed at 27 C, nominal matching (C)
     - Sigma (C)
     - Nominal plus 4 sigma (C)
   * - tt
     - -0.034
     - 1.360
     - 5.47
   * - slow_cold
     - -0.397
     - 1.380
     - 5.92
   * - fast_hot
     - +0.173
     - 1.335
     - 5.51
   * - ss_hbt_bcs_cold
     - +1.488
     - 1.377
     - 7.00
   * - ff_hbt_wcs_hot
     - -1.730
     - 1.325
     - 7.03

.. END OF TABLE
