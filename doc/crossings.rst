Crossings
=========

The sign-off corners pair slow MOS with cold, low supply and high-value passives, and fast MOS with hot, high supply
and low-value passives. The specification's ranges allow other pairings, so the shortest whole-circuit bench of each
block is run once more, outside CI, at the crossings below. The core is the extracted layout, every other block its
schematic, with nominal matching (no mismatch samples) and before-trim and after-trim figures as each row defines.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors, capacitors, HBT
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - typical
     - 3.0 V
     - -20 C
   * - ff_hot_low
     - ff
     - typical
     - 3.0 V
     - 85 C
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - wcs
     - 3.0 V
     - -20 C, 85 C
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - bcs
     - 3.0 V
     - -20 C, 85 C

The benches are loop_core (PTAT loop, corebias and OTA), ptat_startup (start-up leg; it runs both temperature ends
and both ramps at every crossing), trim (trim network, buffers and the reading), supply, loop_buffer and sampling
(buffers). The OTA's offset needs mismatch samples, so ota_offset is not part of this run.

Results
-------

The table is written by ``make crossings`` (``tsense/crossings.py``), which runs ``signoff sim
benches/crossings.toml`` and keeps the worst figure of each row at each crossing. The figures below come from one
such run (``make crossings CORES=3``) on the extracted core with the other blocks as schematics. Every one of the
42 figures meets its limit, so no crossing became a row of its own and none is listed as open.

The trim bench sweeps -20 to 85 C and trims at 27 C whatever the crossing's temperature, and ptat_startup runs both
temperature ends at every crossing, so the cold and hot columns of a passive pairing agree for those rows. The
untrimmed rows are sampled rows and were left out with the samples; doc/trim_seeds.rst holds them.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_cold
     - ss_bcs_hot
   * - trimmed_error_tt
     - at most 2 C
     - 0.01305
     - 0.01201
     - 0.3199
     - 0.3199
     - 0.2921
     - 0.2921
   * - trimmed_error_corners
     - at most 2 C
     - 0.01305
     - 0.01201
     - 0.3199
     - 0.3199
     - 0.2921
     - 0.2921
   * - supply_shift
     - at most 0.5 C
     - 0.001598
     - 0.008306
     - 0.006949
     - 0.01056
     - 0.00176
     - 0.007601
   * - ptat_startup
     - at most 100 us
     - 43.23
     - 44.51
     - 43.84
     - 43.84
     - 40.92
     - 40.92
   * - sampling_settle
     - at most 2 us
     - 1.126
     - 0.9847
     - 1.328
     - 1.141
     - 1.117
     - 1.041
   * - core_loop_pm
     - at least 45 deg
     - 66.75
     - 63.59
     - 69.21
     - 67.15
     - 62.22
     - 60.18
   * - buffer_pm
     - at least 60 deg
     - 82.98
     - 77.26
     - 90.51
     - 84.55
     - 74.05
     - 69.1

.. END OF TABLE
