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
schematic, nominal code, nominal matching.

.. TABLE FROM THE RUN

.. END OF TABLE
