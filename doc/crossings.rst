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
   * - ss_hbt_bcs_cold, ss_hbt_bcs_hot
     - ss
     - wcs resistors and capacitors, bcs HBT
     - 3.0 V
     - -20 C, 85 C
   * - ff_hbt_wcs_cold, ff_hbt_wcs_hot
     - ff
     - bcs resistors and capacitors, wcs HBT
     - 3.6 V
     - -20 C, 85 C

The benches are loop_core (PTAT loop, corebias and OTA), ptat_startup (start-up leg; it runs both temperature ends
and both ramps at every crossing), trim (trim network, buffers and the reading), supply, loop_buffer and sampling
(buffers). The OTA's offset needs mismatch samples, so ota_offset is not part of this run.

Results
-------

The table is written by ``make crossings`` (``tsense/crossings.py``), which runs ``signoff sim
benches/crossings.toml`` and keeps the worst figure of each row at each crossing. The figures below come from one
such run (``make crossings CORES=5``, 49 minutes on five cores beside other runs) on the extracted core as built
(Q1 256 Nx=2, Q2 256 Nx=1, P1 of sixteen units) with the other blocks as schematics. Every one of the 69 figures
meets its limit. One run gave no figure: loop_buffer at ff_wcs_hot stayed in dynamic gmin stepping of its operating
point for 18 minutes, while its other nine runs took one to two minutes, and it was stopped. The record then
stopped without writing its table (a run without a figure fails ``signoff sim``), so the table was written from
that run's values by the functions of ``tsense/crossings.py``, with buffer_pm taken from each run's post log (the
lower margin of the two buffers) and "no figure" at ff_wcs_hot. That case stays open in signoff/pending.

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
     - ss_hbt_bcs_cold
     - ss_hbt_bcs_hot
     - ff_hbt_wcs_cold
     - ff_hbt_wcs_hot
   * - trimmed_error_tt
     - at most 2 C
     - 0.01471
     - 0.009914
     - 0.3234
     - 0.3234
     - 0.2959
     - 0.2959
     - 0.4286
     - 0.4286
     - 0.3722
     - 0.3722
   * - trimmed_error_corners
     - at most 2 C
     - 0.01471
     - 0.009914
     - 0.3234
     - 0.3234
     - 0.2959
     - 0.2959
     - 0.4286
     - 0.4286
     - 0.3722
     - 0.3722
   * - supply_shift
     - at most 0.5 C
     - 0.0003039
     - 0.01037
     - 0.005486
     - 0.01242
     - 0.0003774
     - 0.004586
     - 0.0002455
     - 0.002942
     - 0.004308
     - 0.008358
   * - ptat_startup
     - at most 100 us
     - 48.15
     - 48.65
     - 50.35
     - 50.35
     - 42.67
     - 42.67
     - 45.09
     - 45.09
     - 50.68
     - 50.68
   * - sampling_settle
     - at most 2 us
     - 1.151
     - 0.9253
     - 1.331
     - 0.8908
     - 1.023
     - 1.035
     - 1.35
     - 0.8576
     - 0.9771
     - 0.9805
   * - core_loop_pm
     - at least 45 deg
     - 65.12
     - 61.7
     - 67.63
     - 65.43
     - 60.39
     - 58.27
     - 68.61
     - 66.54
     - 58.9
     - 56.6
   * - buffer_pm
     - at least 60 deg
     - 83.88
     - 78.13
     - 92.81
     - no figure
     - 74.1
     - 68.67
     - 92.07
     - 85.12
     - 74.89
     - 69.29

.. END OF TABLE
