Plots
=====

The datasheet plots show the sensor's main figures as curves, where the sign-off run reports only the worst value
of each row. They are made outside CI by ``make plots`` (``tsense/plots.py``), which runs the sign-off benches
through ``signoff sim benches/plots.toml`` and keeps every run table in build/plots/. The core is the extracted
netlist of the drawn core, and every other block is its schematic with junction areas and estimated wire loads.
"Before trim" is the nominal code (all trim pins low), and "after trim" the code that the one-point trim at 27 C
picks. The PNG files in doc/plots/ are generated and must not be edited by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Plot
     - Shows
     - Run
   * - errors.png
     - Reading minus temperature from -20 to 85 C before and after trim, at tt, slow_cold and fast_hot, with
       nominal matching and four fixed-seed mismatch samples at each corner.
     - trim bench at the three corners, ``--samples 4``
   * - trim_transfer.png
     - The reading at 27 C at each of the 128 codes, with the step between neighbouring codes against the
       trim_step limit.
     - trim_range bench at tt, nominal matching
   * - vb_temperature.png
     - VB from -20 to 85 C at the HBT corners typ, bcs and wcs, with Qd on the vb node and with Qd's port open,
       and the spread over the three corners, before trim.
     - vb_temperature bench at tt (``benches/vb_temperature.py``)
   * - startup.png
     - The supply, vb, vptat and the PTAT resistor voltage (vr - ve) during a 10 us supply ramp at 27 C, before
       trim.
     - startup bench at tt, as ``benches/startup.sp``
   * - sampling.png
     - vb and vptat, and each sampling capacitor, as the discharged 2 pF capacitor is switched on at 10 us, before
       trim.
     - sampling bench at tt, as ``benches/sampling.sp``
   * - core_layout.png
     - The drawn core as ``make layout-png`` renders it, with a title.
     - KLayout rendering of build/gds/core.gds

.. image:: plots/errors.png
.. image:: plots/trim_transfer.png
.. image:: plots/vb_temperature.png
.. image:: plots/startup.png
.. image:: plots/sampling.png
.. image:: plots/core_layout.png

Runs
----

Two runs of ``signoff sim`` make the data. The first runs the trim bench at tt, slow_cold and fast_hot with
nominal matching and four mismatch samples, and reads each run's two temperature sweep tables (nominal.txt and
trimmed.txt) through the conversion of ``tsense/coefficients.spice``. The curves are the sweep points, 5 C apart
from -20 to 85 C, so the 27 C point that trimmed_error also counts is not drawn. The second runs four benches at tt:

- trim_range, whose Gray-order sweep table gives the reading of every code.
- vb_temperature, the deck of the vb_spread bench with its single point at 27 C replaced by a DC temperature sweep
  (85 down to -20 C), run once for each HBT section. MOS and passives stay typical.
- startup_wave and sampling_wave, the decks of the startup and sampling benches with one wrdata line added after
  their transient. ``tsense/plots.py`` writes them into build/plots/decks/ before the run, so they follow any change
  to the sign-off decks. The startup deck runs at 27 C and its default 10 us ramp, not at the row's temperature ends.

One run of ``make plots CORES=2`` took 19.5 minutes, of which the 15 runs of the trim bench took 893 s and the
four typical benches 271 s. A second run gave the same PNG files byte for byte.

We use four samples a corner because the plots show the shape of the error, not its statistics. The sampled
statistics are in ``doc/trim_seeds.rst``. No plot comes from the schematic core or from a model.

Figures of the run
------------------

The table is written by ``make plots`` from the same data as the plots.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Plot
     - Figure
     - Value
   * - errors.png
     - largest untrimmed error of the sweep points
     - 1.94 C at slow_cold sample 1
   * - errors.png
     - largest trimmed error of the sweep points
     - 0.51 C at fast_hot sample 4
   * - trim_transfer.png
     - reading at codes -64, 0 and 63
     - 15.50, 27.00 and 37.66 C
   * - trim_transfer.png
     - largest step
     - 0.185 C
   * - vb_temperature.png
     - largest VB spread over the HBT corners, Qd on vb
     - 7.53 mV
   * - vb_temperature.png
     - largest VB spread over the HBT corners, Qd open
     - 16.91 mV
   * - startup.png
     - settle time after the ramp
     - 45.5 us
   * - sampling.png
     - settle time of vb and vptat
     - 0.97 and 1.07 us

.. END OF TABLE
