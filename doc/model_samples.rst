Model over 1000 mismatch samples
================================

The Verilog-A model (``model/tsense.va``) runs the one-point trim and the 1 C sweeps from -20 to 85 C over 1000
mismatch samples at each corner, in about a minute a corner. Its parameters at each corner come from the model
bench on the extracted core (unit runs of each HBT group and resistor, and the generator run at the nominal code).
The samples draw every device as the kit does:

- every npn13G2 instance's emitter area with 10% sigma (the kit's ``qarea``), so each HBT group's area error is
  the mean of its own instances (64 for Q1 and Q2, 4 for Q3, 48 for Qd);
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
     - 0.181
     - 0.104
     - 0.632
     - 100.0%
   * - untrimmed_error
     - tt
     - 1000
     - -0.009
     - 1.725
     - 5.607
     - 100.0%
   * - untrimmed_error_stretch
     - tt
     - 1000
     - 1.491
     - 1.005
     - 5.665
     - 91.6%
   * - trimmed_error
     - slow_cold
     - 1000
     - 0.324
     - 0.157
     - 0.839
     - 100.0%
   * - untrimmed_error
     - slow_cold
     - 1000
     - -0.406
     - 1.814
     - -5.965
     - 100.0%
   * - untrimmed_error_stretch
     - slow_cold
     - 1000
     - 1.661
     - 1.127
     - 6.142
     - 87.1%
   * - trimmed_error
     - fast_hot
     - 1000
     - 0.374
     - 0.167
     - 0.909
     - 100.0%
   * - untrimmed_error
     - fast_hot
     - 1000
     - 0.211
     - 1.758
     - -6.207
     - 100.0%
   * - untrimmed_error_stretch
     - fast_hot
     - 1000
     - 1.663
     - 1.058
     - 6.224
     - 88.0%

.. END OF TABLE
