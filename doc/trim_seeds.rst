Trim over 100 mismatch samples at the crossed corners
=====================================================

The sign-off run holds the trimmed and untrimmed errors over 10 mismatch samples at each corner, and the same ten
draws repeat at every corner. To see the tails where the margin before trim is smallest, the trim bench is run
once more, outside CI, over 100 fixed-seed samples of another draw (seed 2) at the two crossings of the passives
against the HBT: ss_hbt_bcs_cold (ss, 3.0 V, -20 C, res and cap wcs, HBT bcs) and ff_hbt_wcs_hot (ff, 3.6 V, 85 C,
res and cap bcs, HBT wcs). The core is the extracted layout as built (Q1 256 Nx=2, Q2 256 Nx=1, P1 of sixteen
units), every other block its schematic. Each sample finds its own one-point trim code at 27 C and sweeps -20 to
85 C in 5 C steps at that code and at the nominal code.

- trimmed_error is the largest error of the trimmed sweep (after trim).
- untrimmed_error is the signed error at 27 C with the nominal code (before trim).
- untrimmed_error_stretch is the largest error of the nominal-code sweep (before trim).

What was run
------------

``make trim-seeds CORES=6`` (``tsense/seeds.py``) runs ``signoff sim signoff/crossed.toml trim`` at both crossings
at nominal matching, then ``signoff sim benches/crossings.toml trim --corner ss_hbt_bcs_cold,ff_hbt_wcs_hot
--samples 100 --seed 2``. It took 86 minutes of wall time on six cores of a machine shared with other runs.
199 of the 200 runs gave figures. Sample 20081 at ss_hbt_bcs_cold gave none: both of its sweeps from 85 C
stalled in gmin stepping, and the sign-off stopped the run at 30 minutes, so the record stopped without writing
its table (design notes, Benches). The trim bench was then changed to start its sweeps at -20 C (it now runs
each sweep in two halves from 25 C outward), and sample 20081 was rerun alone with the -20 C order, on
the same header and netlist that the sign-off wrote for that sample (``python3 -m benches.trim`` with
SIGNOFF_HEADER and SIGNOFF_NETLIST set to them, 203 s): code -4, 0.523 C after trim, +0.618 C before trim at
27 C, 1.216 C over the nominal sweep. The tables below are the 199 runs and that rerun, put together by the
functions of ``tsense/seeds.py`` by hand. The other 199 ran with the bench's earlier sweep order, which moves no
figure where both orders converge.

Results
-------

Every sample meets the trimmed limit of 2.0 C (worst 0.843 C, ss_hbt_bcs_cold) and the untrimmed limit of 7 C
(worst +3.866 C, ss_hbt_bcs_cold). The margin before trim, the untrimmed reading at nominal matching plus four
sigma of the samples, is +1.515 + 4 x 1.079 = 5.83 C at ss_hbt_bcs_cold and -1.684 - 4 x 1.063 = -5.94 C at
ff_hbt_wcs_hot, within the design target of 7 C at both. The model's 1000 samples a corner give a sigma of 1.135
and 1.070 C there (doc/model_samples.rst); the transistors' 100 seeds agree with them within 5%, inside the 7%
uncertainty of a sigma from 100 samples. The stretch row's 3 C (the whole nominal sweep before trim) is missed by
19 of the 100 samples at ss_hbt_bcs_cold and 20 of the 100 at ff_hbt_wcs_hot (worst 4.10 C); the stretch row
gates nothing and is not a row of signoff/crossed.toml.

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
     - ff_hbt_wcs_hot
     - 100
     - 0.457
     - 0.142
     - 0.781
   * - trimmed_error
     - after
     - ss_hbt_bcs_cold
     - 100
     - 0.465
     - 0.148
     - 0.843
   * - untrimmed_error
     - before
     - ff_hbt_wcs_hot
     - 100
     - -1.575
     - 1.063
     - -3.762
   * - untrimmed_error
     - before
     - ss_hbt_bcs_cold
     - 100
     - 1.626
     - 1.079
     - 3.866
   * - untrimmed_error_stretch
     - before
     - ff_hbt_wcs_hot
     - 100
     - 2.068
     - 0.920
     - 4.040
   * - untrimmed_error_stretch
     - before
     - ss_hbt_bcs_cold
     - 100
     - 2.139
     - 0.936
     - 4.097

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed at 27 C, nominal matching (C)
     - Sigma of the samples (C)
     - Nominal plus 4 sigma (C)
   * - ss_hbt_bcs_cold
     - +1.515
     - 1.079
     - 5.83
   * - ff_hbt_wcs_hot
     - -1.684
     - 1.063
     - 5.94

.. END OF TABLE
