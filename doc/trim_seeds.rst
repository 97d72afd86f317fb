Trim over 100 mismatch samples
==============================

The sign-off run holds the trimmed and untrimmed errors over 10 mismatch samples at each corner. To see the tails,
the trim bench is run once more, outside CI, over 100 fixed-seed samples at the two extreme corners (slow_cold and
fast_hot), on the extracted core with every other block as its schematic. Each sample finds its own one-point trim
code at 27 C and sweeps -20 to 85 C at that code and at the nominal code.

- trimmed_error is the largest error of the trimmed sweep (after trim).
- untrimmed_error is the signed error at 27 C with the nominal code (before trim).
- untrimmed_error_stretch is the largest error of the nominal-code sweep (before trim).

Results
-------

The table is written by ``make trim-seeds`` (``tsense/seeds.py``), which runs ``signoff sim signoff/tsense.toml trim
--corner slow_cold,fast_hot --samples 100``. Worst is the sample value of largest size, with its sign.

The figures below come from one such run (``make trim-seeds CORES=7``), where all 200 runs ended with a figure.
Every sample meets the trimmed limit of 2.0 C (worst 0.815 C, slow_cold) and the untrimmed limit of 7 C (worst
5.31 C, fast_hot). The untrimmed sigma of 1.65 to 1.71 C is a little above the 1.6 C of the plan's budget, so the
worst of 100 samples sits at about 3.1 sigma and the limit at about 4.1 sigma. The stretch row's 3 C is missed by
16 of the 200 samples (worst 5.55 C).

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Row
     - Trim
     - Corner
     - Samples
     - Mean (C)
     - Sigma (C)
     - Worst (C)
   * - trimmed_error
     - after
     - fast_hot
     - 100
     - 0.327
     - 0.170
     - 0.759
   * - trimmed_error
     - after
     - slow_cold
     - 100
     - 0.352
     - 0.184
     - 0.815
   * - untrimmed_error
     - before
     - fast_hot
     - 100
     - 0.223
     - 1.646
     - 5.308
   * - untrimmed_error
     - before
     - slow_cold
     - 100
     - -0.333
     - 1.706
     - 4.869
   * - untrimmed_error_stretch
     - before
     - fast_hot
     - 100
     - 1.514
     - 1.001
     - 5.553
   * - untrimmed_error_stretch
     - before
     - slow_cold
     - 100
     - 1.580
     - 1.082
     - 4.954

.. END OF TABLE
