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
benches/crossings.toml`` and keeps the worst figure of each row at each crossing.

.. TABLE FROM THE RUN
.. END OF TABLE
