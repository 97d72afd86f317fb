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

.. TABLE FROM THE RUN
.. END OF TABLE
