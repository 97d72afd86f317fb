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

The doubled IBENP case gets three more runs, all at tt with the same card:

- The PTAT loop held open at ng. A source holds ng and sweeps it from 0 to 1.4 V in 5 mV steps, each point from
  the last, at the nominal code. Every equilibrium of the closed circuit is a point where the circuit pushes no
  current into the held ng, so the sign changes of that current count them. The same sweep runs with the kit's
  card. At -20 C the first point (ng = 0) stopped on a NaN in Qd's self-heating, and a sweep from 1.4 V down had
  not ended after 3 minutes, so the broken loop is shown at 27 and 85 C only.
- The operating point at 27 C with gmin and source stepping switched off, from zero and from a .nodeset of the
  loop's running state (ng, pg, va, vr and ve).
- The hold-and-release case of ``benches/ptat_startup.sp`` (10 us ramp, 27 C), with the header and netlist of the
  case in place of the deck's own models and top.

The whole run used three workers and took 351 s wall and 16.0 min of CPU.

Results
-------

Qd's parasitic currents move VB and the reading far more than any HBT corner's share of them suggests:

- IBENP is the largest lever. Halved, it lifts VB by 3.8 mV, moves the untrimmed reading by -1.0 C and leaves
  0.65 C after the one-point trim. Doubled, it lowers VB by 7.3 mV, moves the untrimmed reading by +2.0 C and leaves
  1.38 C after trim, at 85 C. That is 69% of the 2.0 C limit from one parameter, with nominal matching.
- IBEIP (the ideal part of the same junction) gives about a third of that: 0.37 C and 0.81 C after trim.
- IBEN (the non-ideal base-emitter current) barely matters: 0.06 C after trim at x2.
- The trim moves the error to the temperature ends with opposite signs, because the one-point trim removes the
  error at 27 C but not its slope, so the trimmed error grows with the distance from 27 C.
- The PTAT share at 27 C is 1.0236 in every case, so none of these changes reaches the PTAT loop.

The datasheet must state that the trimmed error depends on the substrate-junction currents of Qd, which the kit's
HBT corners do not vary.

The doubled case
----------------

The state met in the review with IBENP doubled, (vr - ve) at 0.82 to 0.90 of (kT/q) ln 8 with va = vr, is not a
second equilibrium. It is a numerical failure:

- Qd hangs on vbcore, fed by P3, outside the PTAT loop, so its card cannot change the loop's DC equations. With ng
  held, the kit's card and the doubled one give the same current into ng to six digits, with one root at 27 C and
  one at 85 C, both the running state (share 1.0234 and 1.0336). Where the share is 0.82 to 0.90 the held circuit
  has va above vr by about 10 mV and pushes ng upward, toward the running state, so nothing holds it there. The
  weakest push, 6.3 nA at 27 C, lies near ng = 0.52 V with the generator barely on.
- Plain Newton from zero fails in every session, with the kit's card as well: the temperature limiter of Qd's
  self-heating receives a NaN (instance x23, the first Qd of the extracted core), and every operating point of the
  trim bench is reached by ngspice's dynamic gmin stepping. With gmin and source stepping off, the doubled case
  fails the same way and the transient operating point stops with "timestep too small" in Qd. A .nodeset of the
  loop's nodes does not help, since the failure is in Qd on vbcore, which it does not set. Where gmin and source
  stepping both fail, ngspice falls back to a transient operating point and can end in a false state, which the
  trim bench's running check rejects (design notes, Benches).
- The cure is the gmin stepping that ngspice does by default. In the trim bench's run of the doubled case every
  operating point converged through dynamic gmin stepping, no transient operating point was used, and every point
  passed the running check. That run is the ibenp x2 row of the first table. The present bench also starts its
  temperature sweeps at 85 C, where the first point converges fastest.
- The start-up is not in question either: with the doubled card the hold-and-release case of ptat_startup settles
  in 31.1 us after the ramp and 43.6 us after the release, against 100 us.

.. TABLE FROM THE RUN

.. list-table::
   :header-rows: 1

   * - Case
     - VB at 27 C (V)
     - VB change (mV)
     - Untrimmed error at 27 C (C)
     - Trim code
     - Trimmed error, worst (C)
     - Trimmed error at -20 C (C)
     - Trimmed error at 85 C (C)
   * - kit
     - 0.6309
     - +0.00
     - +0.001
     - 0
     - 0.007
     - -0.005
     - +0.007
   * - ibenp x0.5
     - 0.6347
     - +3.76
     - -0.999
     - 6
     - 0.646
     - +0.443
     - -0.646
   * - ibenp x2
     - 0.6236
     - -7.31
     - +1.962
     - -11
     - 1.377
     - -0.764
     - +1.377
   * - ibeip x0.5
     - 0.6322
     - +1.22
     - -0.322
     - 2
     - 0.372
     - +0.201
     - -0.372
   * - ibeip x2
     - 0.6287
     - -2.28
     - +0.610
     - -3
     - 0.806
     - -0.260
     - +0.806
   * - iben x0.5
     - 0.6310
     - +0.06
     - -0.015
     - 0
     - 0.025
     - -0.014
     - -0.019
   * - iben x2
     - 0.6308
     - -0.12
     - +0.032
     - 0
     - 0.059
     - +0.012
     - +0.059

.. list-table::
   :header-rows: 1

   * - Card
     - Temperature (C)
     - Roots
     - ng at the root (V)
     - PTAT share at the root
     - Weakest push below 0.9 (nA)
   * - kit
     - 27
     - 1
     - 0.8827
     - 1.0234
     - 6.3
   * - kit
     - 85
     - 1
     - 0.8925
     - 1.0336
     - 30.2
   * - ibenp x2
     - 27
     - 1
     - 0.8827
     - 1.0234
     - 6.3
   * - ibenp x2
     - 85
     - 1
     - 0.8925
     - 1.0336
     - 30.2

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ibenp x2, 27 C, gmin and source stepping off, from zero
     - failed (bare: ngspice exited with 1), trouble with xdut.xcore.x23:npn13g2_qd_vbic-instance, NaN in the self-heating temperature limiter
   * - ibenp x2, 27 C, gmin and source stepping off, from a .nodeset of the running state
     - failed (nodeset: ngspice exited with 1), trouble with xdut.xcore.x23:npn13g2_qd_vbic-instance, NaN in the self-heating temperature limiter
   * - ibenp x2, ptat_startup at tt, 27 C, 10 us ramp
     - ramp settles in 31.1 us, release from the hold in 43.6 us

.. END OF TABLE
