Buffer loads
============

Each output buffer is a PMOS-input two-stage follower with a nulling resistor and a 0.46 pF Miller capacitor
(``cells/buffer.spice``). The ADC's sampling capacitor is its load: the specification's margin of 60 deg is checked
at 2 pF by the sign-off row buffer_pm, while the sampling bench presents about 0.55 pF before the switch closes
and 2.55 pF after it. This note gives the margin over the loads a user can present.

What was run
------------

``make buffer-loads`` (``tsense/buffer_loads.py``) runs ``benches/loop_buffer_load.sp`` through ``signoff sim
benches/characterise.toml loop_buffer_load`` at the three corners of the limits file, with the sampling capacitor
of both outputs set by ``--at cload=0.5p,1p,2p,3p,4p``. The deck is a copy of ``benches/loop_buffer.sp`` whose two
load capacitors read the parameter cload; the sign-off deck keeps its fixed 2 pF. Each output also keeps its
50 fF wire load. The loop gain at each break comes from a voltage and a current injection, and the phase margin
and unity-gain frequency from ``tsense/loop.py``. The core is the extracted netlist and every other block its
schematic, nominal code, nominal matching. The run used two workers and took 408 s wall and 13.2 min of CPU.

Results
-------

Both buffers keep at least 60 deg from 0.5 to 3 pF at every corner, and this is the stable load range that the
datasheet gives. The margin falls as the load grows. fast_hot has the least margin at every load, and at 4 pF both
buffers fall below 60 deg there (59.2 deg on vb, 57.8 deg on vptat), while tt and slow_cold keep 68.8 deg or more.
The vptat buffer is 1 to 2 deg below the vb buffer throughout.

The 2 pF figures equal those of the sign-off row buffer_pm (69.2 deg at fast_hot), so the copy of the deck measures
the same loop. The sampling bench's two loads, 0.55 pF before the switch closes and 2.55 pF after, both lie inside
the range.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (pF)
     - vb margin (deg)
     - vptat margin (deg)
     - vb unity gain (MHz)
     - vptat unity gain (MHz)
   * - tt
     - 0.5
     - 94.1
     - 91.9
     - 1.90
     - 1.81
   * - tt
     - 1
     - 90.2
     - 88.2
     - 1.89
     - 1.80
   * - tt
     - 2
     - 82.6
     - 81.0
     - 1.85
     - 1.77
   * - tt
     - 3
     - 75.9
     - 74.5
     - 1.79
     - 1.72
   * - tt
     - 4
     - 70.1
     - 68.8
     - 1.73
     - 1.65
   * - slow_cold
     - 0.5
     - 104.7
     - 102.6
     - 1.91
     - 1.78
   * - slow_cold
     - 1
     - 100.3
     - 98.4
     - 1.90
     - 1.78
   * - slow_cold
     - 2
     - 91.9
     - 90.4
     - 1.85
     - 1.73
   * - slow_cold
     - 3
     - 84.5
     - 83.4
     - 1.76
     - 1.66
   * - slow_cold
     - 4
     - 78.4
     - 77.4
     - 1.67
     - 1.59
   * - fast_hot
     - 0.5
     - 81.8
     - 79.6
     - 1.99
     - 1.91
   * - fast_hot
     - 1
     - 78.0
     - 76.0
     - 1.98
     - 1.90
   * - fast_hot
     - 2
     - 71.0
     - 69.2
     - 1.94
     - 1.87
   * - fast_hot
     - 3
     - 64.7
     - 63.1
     - 1.89
     - 1.82
   * - fast_hot
     - 4
     - 59.2 (below 60)
     - 57.8 (below 60)
     - 1.83
     - 1.77

Stable load range (every buffer, every corner, at least 60 deg): 0.5 to 3 pF.

.. END OF TABLE
