Model over 1000 mismatch samples
================================

The Verilog-A model (``model/tsense.va``) runs the one-point trim and the 1 C sweeps from -20 to 85 C over 1000
mismatch samples at each corner, in about a minute a corner. Its parameters at each corner come from the model
bench on the extracted core (unit runs of each HBT group and resistor, and the generator run at the nominal code).
The samples draw every device as the kit does:

- every npn13G2 instance's emitter area with 10% sigma (the kit's ``qarea``), so each HBT group's area error is
  the mean of its own instances (256 for Q1, 256 for Q2, 4 for Q3, 48 for Qd);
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

The run is ``make model-samples``. The transistors' own 100-seed run of the trim bench at the two crossed corners
on the same core (``doc/trim_seeds.rst``) stands beside it: trimmed error worst 0.843 C, untrimmed sigma 1.079 C
at ss_hbt_bcs_cold and 1.063 C at ff_hbt_wcs_hot, untrimmed worst +3.87 C at 27 C, and the stretch row missed by
39 of 200 samples.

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
     - 0.160
     - 0.092
     - 0.529
     - 100.0%
   * - untrimmed_error
     - tt
     - 1000
     - -0.058
     - 1.112
     - 4.136
     - 100.0%
   * - untrimmed_error_stretch
     - tt
     - 1000
     - 0.966
     - 0.690
     - 4.145
     - 98.4%
   * - trimmed_error
     - slow_cold
     - 1000
     - 0.314
     - 0.140
     - 0.906
     - 100.0%
   * - untrimmed_error
     - slow_cold
     - 1000
     - -0.355
     - 1.074
     - -3.539
     - 100.0%
   * - untrimmed_error_stretch
     - slow_cold
     - 1000
     - 1.109
     - 0.671
     - 3.985
     - 98.9%
   * - trimmed_error
     - fast_hot
     - 1000
     - 0.377
     - 0.147
     - 0.881
     - 100.0%
   * - untrimmed_error
     - fast_hot
     - 1000
     - 0.148
     - 1.111
     - -3.932
     - 100.0%
   * - untrimmed_error_stretch
     - fast_hot
     - 1000
     - 1.167
     - 0.670
     - 3.955
     - 98.3%
   * - trimmed_error
     - ss_hbt_bcs_cold
     - 1000
     - 0.420
     - 0.161
     - 0.951
     - 100.0%
   * - untrimmed_error
     - ss_hbt_bcs_cold
     - 1000
     - 1.496
     - 1.135
     - 4.924
     - 100.0%
   * - untrimmed_error_stretch
     - ss_hbt_bcs_cold
     - 1000
     - 1.994
     - 0.945
     - 5.232
     - 84.0%
   * - trimmed_error
     - ff_hbt_wcs_hot
     - 1000
     - 0.474
     - 0.140
     - 0.928
     - 100.0%
   * - untrimmed_error
     - ff_hbt_wcs_hot
     - 1000
     - -1.712
     - 1.070
     - -5.058
     - 100.0%
   * - untrimmed_error_stretch
     - ff_hbt_wcs_hot
     - 1000
     - 2.225
     - 0.937
     - 5.387
     - 79.6%

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed at 27 C, nominal matching (C)
     - Sigma (C)
     - Nominal plus 4 sigma (C)
   * - tt
     - -0.034
     - 1.112
     - 4.48
   * - slow_cold
     - -0.397
     - 1.074
     - 4.69
   * - fast_hot
     - +0.173
     - 1.111
     - 4.62
   * - ss_hbt_bcs_cold
     - +1.488
     - 1.135
     - 6.03
   * - ff_hbt_wcs_hot
     - -1.730
     - 1.070
     - 6.01

.. END OF TABLE
