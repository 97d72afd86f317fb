Qd sensitivity
==============

VB is the base-emitter voltage of Q3 (4 Nx=1) with Qd (48 Nx=8, collector and emitter on vss) on the same node,
both fed by P3 with Ipt. Qd is held at Vce = 0, so its base-collector junction is forward biased as much as its
base-emitter junction. In the VBIC card of npn13G2 that junction is also the emitter of the parasitic substrate
pnp, and its non-ideal current IBENP (n = 2) carries most of Qd's current at tt. No HBT corner of the kit moves
IBENP, IBEIP or IBEN, so the sign-off corners do not show how far VB and the reading lean on them. This note
records that dependence.

What was run
------------

``make qd-sensitivity`` (``tsense/qd_sensitivity.py``) copies the kit's ``sg13g2_hbt_mod.lib`` into
``build/qd_sensitivity/CASE/hbt.lib`` with the parameters of the ``hbt_typ`` section, and adds a copy of npn13G2
named ``npn13G2_qd`` in which one parameter is scaled. In a copy of the extracted core the 48 instances with their
base on net qd use ``npn13G2_qd``, so the change applies to Qd alone. Q1, Q2, Q3 and the dummies keep the kit's
card. The case's header is the typical header of ``tsense.testbench`` with this file in place of
``.lib cornerHBT.lib hbt_typ``.

Each case runs the trim bench (``benches/trim.py`` as it stands, with its running check) at tt, 3.3 V: the
one-point trim at 27 C, then the sweeps of -20 to 85 C at the trimmed and the nominal code. VB at 27 C comes from a
fresh operating point at the nominal code. Every figure is from the extracted core with the other blocks as
schematics, nominal matching. "Untrimmed" is the nominal code (reading - 27 C at 27 C), "trimmed" the code of the
one-point trim (reading - temperature at -20 and 85 C, and the largest size over the sweep).

The run used three workers and took about 7 minutes wall and 14 minutes of CPU (printed at the end of the run).

Results
-------

.. TABLE FROM THE RUN

.. END OF TABLE
