Design notes
============

Each entry is a design failure met while building tsense: what failed, why, and what fixed it. Figures
come from block schematic benches at the corner named, before trim, unless the entry says otherwise.

Core and PTAT resistor
----------------------

- **Qd barely compensated at the first size.** Qd of 48 Nx=8 instances against a Q3 of 8 Nx=1 drew Icd/Ipt of
  about 0.33 with its collector at vss, for a VB spread ratio of 1.48 (typ, bcs and wcs at 27 C, 2 uA forced).
  Cause: at Qd's base voltage most of Icd is IBENP, which no HBT corner moves. Fix: a sweep over Qd and Q3
  (``make qd-sweep``) picked Qd = 48 Nx=8 against Q3 = 4 Nx=1, for Icd/Ipt of 0.451, 0.390 and 0.529 at typ, bcs
  and wcs and a spread ratio of 1.96.
- **A PTAT collector voltage on Qd made it worse.** At 10 mV Qd's collector sank about 20 uA at every HBT corner
  and the VB spread with Qd rose from 7.15 to 7.70 mV. Fix: collector and emitter both on vss (Vce = 0). Note
  that the model then circulates about 22 uA inside Qd from vss to vss, because NF and NR differ; it touches
  neither vb nor vdd, and the saturated use is outside the model's stated range.
- **Cascode bias drop too small.** With 0.36 V between pg and the cascode gates (rhigh l=55u) the main mirror
  devices had a Vsd of 0.68 V against a vdsat of 0.49 V. Fix: rhigh l=92u for 0.6 V.
- **Too much gate load on pg.** Six legs of four long units put 5.3 pF on pg and a low pole in the loop. Fix: Pd,
  P3 and P5 keep the same W/L in less area, since their mismatch barely reaches the reading.
- **PTAT loop unstable with a capacitor from ng to vss.** 2.4 pF gave a phase margin of -62 deg with the real OTA.
  Cause: above the OTA's mirror pole (about 60 kHz) the tail current, which follows Ipt through ibias, reaches ng
  in phase. Fix: a Miller capacitor (cap_cmim 60 um x 60 um) from ng to the cascode gate line, which sets the
  crossover at 11 to 20 kHz.

- **One small rhigh unit carried most of the resistor mismatch.** Each stack of Rpt and Rf held one rhigh of
  1u x 1.4u, whose resistance spread 4.0% sigma (200 copies at tt), against 0.59% for a 1u x 9.57u rppd unit. With
  a 7% share of Rpt it gave most of the resistor share of the error before trim (0.63 to 0.77 C sigma). Fix: a
  4u x 6.3u unit, 18 times the area, 2226 Ohm against 2230 Ohm at tt so that Rpt and its rhigh share stay. Rf takes
  the unit from rptat.spice, as it takes the rppd length. Area: about 25 um2 more a stack, no current.
- **Qd's uncornered IBENP pushed the trimmed error past 2.0 C.** With Qd's IBENP doubled, slow_cold sample 9 trimmed
  to code 8 and read 2.137 C at 85 C (the kit's card: 0.711 C, untrimmed -3.704 C, as in the sign-off run), from two
  cases of the Qd sensitivity record run alone on the earlier core with the kit's mismatch sections. Cause: IBENP is
  Qd's n = 2 current and about half of Icd, so it changes the curvature of VB, which the one-point trim cannot
  remove, and its shift adds to the one that the sample and the corner already give at 85 C. We weighed Qd's size on
  the model in exploratory runs on the earlier core's cards, which were not kept as a record (``make budget`` now
  writes the same comparison as its Qd table). A smaller Qd lowers
  the IBENP term, but it raises the trimmed error that the kit's own card leaves at the ss crossing and the
  untrimmed shift at both crossings, so 36 instances gained little at the ss crossing where 24 cost the margin
  before trim. Qd stays at 48 Nx=8.

  Three attempts stand, each with its figure:

  1. The earlier core (Q1 64 Nx=8, Q2 64 Nx=1), two cases run alone: 2.137 C at slow_cold sample 9, IBENP x2.
  2. Qd's size on the model with the earlier core's cards (doc/error_budget.rst, Qd table, 100 samples a
     corner): with IBENP doubled the worst trimmed error at ss_hbt_bcs_cold falls from 2.326 C (48 instances) to
     2.071 C (36) and 1.853 C (24), while the untrimmed reading there rises from +1.522 to +1.648 and +1.801 C
     at nominal matching. At the margin of that core (+7.00 C against 6.3 C) no smaller Qd could be afforded.
  3. The core as built (Q2 256 Nx=1, P1 sixteen units), the whole record at slow_cold, fast_hot and both
     crossings, nominal matching and sample 9 (doc/qd_sensitivity.rst): 55 of 56 cases within 2.0 C, and
     ss_hbt_bcs_cold sample 9 with IBENP doubled at 2.030 C (code -17, +3.01 C before trim). Rerun on the trim
     cell with the pull-down segments (commit 9451618), which move the buffers' mismatch draws, the record again
     holds 55 of 56 cases within 2.0 C, and its miss is slow_cold sample 9 with IBENP doubled at 2.021 C (code -10).

  The lever left is Qd's size. ``make budget`` on the present core (doc/error_budget.rst, Qd table, the model's
  cards of the core as built, 100 samples a corner) puts the worst trimmed error with IBENP doubled at 2.44 C at
  ss_hbt_bcs_cold and 2.53 C at slow_cold with 48 instances, 2.24 C and 1.91 C with 36, and 1.86 C and 1.54 C with
  24, while the untrimmed reading at nominal matching at ss_hbt_bcs_cold rises from +1.522 C to +1.648 C (36) and
  +1.801 C (24). Only 24 instances clear 2.0 C there, and its +0.28 C of shift would take the ss crossing from
  +6.03 C to about +6.31 C on the model, at the 6.3 C aim. That change redraws the core's Qd rows and reruns the
  model samples and both records; it was not made in this work, and signoff/pending holds the miss.

Margin before trim
------------------

- **The crossed corners used up the untrimmed row.** The sign-off corners tie the HBT corner to the passives'
  corner, and there the two shifts of the untrimmed reading cancel to within 0.4 C. Crossed, they add: +1.52 C at
  ss, 3.0 V, -20 C with res and cap wcs against HBT bcs, and -1.69 C at ff, 3.6 V, 85 C with res and cap bcs against
  HBT wcs (signoff/crossed.toml on the earlier core, nominal matching). With the untrimmed sigma of 1.73 to 1.81 C
  of the model's 1000 samples a corner (doc/model_samples.rst, earlier sizes), the reading plus four sigma reached
  about 8.9 C against 7 C. Cause: the random shares of the budget (doc/error_budget.rst, earlier sizes) were the HBT
  area mismatch at 1.28 to 1.34 C, the resistor mismatch at 0.63 to 0.77 C, the OTA offset at 0.63 to 0.66 C, each
  buffer's offset at 0.28 to 0.40 C and the mirror at 0.31 to 0.37 C. Fix: the largest shares were cut where it
  costs area and no current. Q1 became 256 Nx=2 instances (area-ratio sigma 1.77% to 1.40%), the rhigh unit 18 times
  the area (4.0% to about 1% a unit) and the buffer pair a weak-inversion 90/2 (1.42 mV to 0.54 mV). A larger OTA
  was built and taken back, since it stalled the operating points (below). The entries of each block give their own
  figures. The systematic shifts stay: they come from VB's shift with the HBT corner and with Ipt through the corner
  of Rpt, and a smaller Qd trades one for the other. The supply current stays at 32.3 uA at tt. The margin that
  results is not yet recorded on the model or on transistors (signoff/pending).
- **The split Q1 left the margin short.** With Q1 as 256 Nx=2 units and Q2 as 64, ``make model-samples`` gave
  +1.488 + 4 x 1.377 = +7.00 C at ss_hbt_bcs_cold and -1.730 - 4 x 1.325 = -7.03 C at ff_hbt_wcs_hot, against a
  target of 6.3 C that leaves room for the uncertainty of a 100-seed sigma. Cause: Q2's 64 units carried 80% of the
  variance of the area ratio (1.40%), and the kit draws each instance's area with 10% whatever its Nx. We weighed
  ten options on the model at both crossings (``make sizes``, doc/error_budget.rst). Three attempts short of the
  target: Q1 as 256 Nx=4 with Q2 as 128 at twice Ipt (6.36 C), Q1 as 128 Nx=8 with Q2 as 128 (6.94 C, and Q1's Vbe
  18 mV lower), and the OTA, mirror, buffers and rppd units enlarged with the HBTs as built (6.55 C). Fix: Q2 as
  256 Nx=1 units at four times Ipt, fed by a P1 of sixteen mirror units with four cascodes, so that each Q2 unit
  keeps its current and the density ratio stays 8 (option d3, 6.03 C and 6.01 C on that study). Q1, Rpt, P2 to P5,
  the OTA and the trim string stay. It adds 6.0 uA (38.3 uA at tt, idd bench on the schematic), 192 npn13G2 and
  twelve mirror rows, and the drawn core grows from 270 x 155 um to 270 x 200 um. On the schematic the core loop
  keeps 56.8 deg at fast_hot (58.7 before), and the trim bench gives the same codes and errors at tt, slow_cold and
  fast_hot to 1e-5 C, since every current density is kept. ``make model-samples`` on the
  extracted core as built gives +1.488 + 4 x 1.135 = +6.03 C at ss_hbt_bcs_cold and -1.730 - 4 x 1.070 = -6.01 C at
  ff_hbt_wcs_hot (doc/model_samples.rst, model, before trim), within the 6.3 C target.

Drawn core
----------

- **Shorted Nx=1 dummies wrecked convergence.** The first array had 90 Nx=1 dummies with every terminal on vss.
  In the extracted netlist, which simulates every drawn device, they made each operating point of the whole
  circuit fall back to gmin stepping (about 850 Newton iterations against 37 from a .nodeset at tt), and a lone
  shorted Nx=1 npn13G2 took 140 iterations where a diode-connected one took 12. Shorted Nx=2 and Nx=8 devices
  converged as if absent at 27 C. Fix: every dummy is an Nx=2 npn13G2 (76 of them). Since no matched group has
  a count of 1, 2 or 8 instances on its nets, the extraction keeps each dummy and each unit as drawn.
- **Qd's self-heating cannot be switched off in the extracted netlist,** which carries only nx for each
  npn13G2. Fix: the schematic keeps the kit's self-heating on Qd too, so schematic and extracted core agree. The
  power-up benches ran at tt with it on (startup, ptat_startup) and the VB spread ratio stayed at 1.96.
- **pSD.b at the substrate strips (164 errors, then 20).** The ptap1 strip's own pSD stopped 0.07 um short of the
  rows' pSD, and the first fill was narrower than the wide rows. Fix: a pSD fill over the whole gap, as wide as the
  array.
- **One row of emitters floated (M4.c1 and an extra device in LVS).** The vss bus stopped short of the emitter
  connection of the bottom row. Fix: the bus reaches every row.

- **Q1's area ratio led the error before trim.** The kit draws each npn13G2 instance's emitter area with 10% sigma
  whatever its Nx, so 64 Nx=8 units of Q1 against 64 of Q2 gave 1.77% sigma on the area ratio, 1.28 to 1.34 C of
  the error before trim. Fix: Q1 is 256 Nx=2 units, with the same 512 emitters and current (the card's IS is linear
  in Nx, so Q1's Vbe stays), for 0.1 sqrt(1/256 + 1/64) = 1.40%. The array grew to 21 rows: 16 rows of 16 Q1 and
  3 Qd, three rows of Q2 and Q3, and a dummy row at each edge, with 105 Nx=2 dummies. The core grew from
  233 x 141 um to 270 x 155 um (42,000 um2), with no added current. The nominal trim bench at tt takes 146 s
  against 88 s, because the extracted netlist holds 477 npn13G2 against 252.
- **Single cuts joined the HBT rows to the vss bus,** which put 10 to 20 uV between rows carrying 0.2 to 1 uA.
  Fix: 3 x 4 Via2 and 6 x 4 Via3 arrays where each emitter line meets the vss bus, and 3 x 3 Via3 where each track
  meets its bus. Above three rows of cuts the kit's rule asks 0.29 um between cuts in one direction.
- **P1 held both ends of the mirror block.** Fix: an off w=2u l=32u row (gate, source, drain and well on vdd) at
  each end of the P1, P2 and P4 rows, so every matched row sees a like neighbour. The poly gate spine is broken at
  these rows and its pieces are joined in Metal2.
- **Q2 grew to 256 Nx=1 units and P1 to 16 mirror units.** The array now has 27 rows: the 16 rows of 16 Q1 and
  3 Qd, nine Q2 rows at 0, 2, 5, 8 and 11 rows from the centre on either side, and a dummy row at each edge. The Q2
  rows sit between the wide rows through the whole height instead of only near the centre and the edges, and they
  also hold the four Q3 (two in row 0, one in each row 2). Each Q2 row is padded with Nx=2 dummies to within 1 um
  of the wide rows' ends, for 107 dummies in all. A fourth substrate strip on each side keeps the worst LU.b
  distance at 11.8 um, as before. The mirror block holds 24 matched rows in the order 121141141121 and its
  reverse (1, 2 and 4 for P1, P2 and P4), so every P2 and P4 row lies between two P1 rows, with the off rows at both ends as before. The column
  holds nine cascodes with the four of P1 together. The column starts 14 um above the bottom mirror row, where it
  started 5 um above, so that the gate line still lands on xpdc's drain above the taller block. The core grew from
  270 x 155 um (42,000 um2) to 270 x 200 um (54,000 um2). DRC, LVS and the layout check passed on the first
  drawing, and the core_ptat row still reads 1.016, 1.024 and 1.034 on the extracted core. Only the schematic count
  test failed, because it still expected 64 Q2, 105 dummies and 4 P1 units. It now expects 256, 107 and 16. The
  planted centroid fault now moves the Q2 centroid 0.5 um instead of 1.7 um, because one unit is 1/256 of the
  group. That is still five times the 0.1 um tolerance.

Error amplifier and start-up
----------------------------

- **Uneven weights in the load stack.** A 10-deep stack of w=10u l=10u NMOS put a weight of 0.075 on the top device
  against 0.020 on the bottom one, because the top runs closest to weak inversion, for an offset estimate of
  0.231 mV. Fix: 12-deep stacks and 12 pair instances a side, 0.207 mV estimated.
- **Pair wells at the tail.** The tail sat at 1.27 V, which cost gain (70 dB) and left -52 uV of systematic offset.
  Fix: the pair's wells on vdd (tail at 1.84 V, 74.5 dB, -25 uV).
- **A capacitor from the high-impedance ng to ground broke the operating point at slow_cold.** The kit's
  cap_cmim has 55 mOhm in series, which leaves a pivot below the default pivtol, and 7 of 30 samples gave no
  offset or a false one. Fix: the core's compensation capacitor goes from ng to the cascode gate line, not to
  ground.
- **A PMOS pull-up with its gate at vss drew 4.6 uA** even at w=0.5u l=10u. Fix: a chain of four diode-connected
  PMOS sets a pull-up current of 3 to 90 nA over the corners, copied to the kick node.
- **The first kick was too strong.** At w=1u l=1u it gave 256 uA at DC. Fix: l=4u, 78 uA.
- **The power-up benches cannot see the kick.** With the kick miswired (source on va, on pg or on vr instead of
  ng) the PTAT generator still started within 40 us in ptat_startup at tt and slow_cold, because the 5.4 pF Miller
  capacitor from ng to the cascode gate line couples ng up with the supply ramp and turns Mn on. Fix:
  ptat_startup also holds the generator at rest with the supply steady and releases it. With the kick on va, the
  release ends in no figure in all 12 runs (three corners, both temperatures, both ramps). The miswired core has
  no true zero-current state: with ng forced, the circuit pushes 4.5 pA (fast_hot, -20 C) to 136 pA (fast_hot,
  85 C) into ng at ng = 0, so it would start from leakage, but ng rises about 30 mV/ms and the start takes
  milliseconds.
- **A hold on ng alone did not stay held.** After the release, pc kept creeping toward vdd and lifted ng by
  0.12 V in 220 us through the Miller capacitor. Fix: the bench clamps pg to vdd as well.
- **A release after a short hold was slow at slow_cold.** With va left to the Q2 diode, the sense leg had not
  fully armed the kick after a hold of 30 to 50 us at -20 C, and the release took 88 to 108 us. Fix in the bench:
  va is clamped too, so the release starts from rest. The design keeps this slow restart after a short stop at
  slow_cold, which no row covers.
- **The restart overshoots pc.** While Mn is still off, the kick raising ng pushes pc up to 0.24 V above vdd
  through the Miller capacitor (slow_cold, -20 C, schematic core). Seen only; nothing was changed for it.
- **The hold stalled the simulator.** "timestep too small" in Qd at the hold with a stronger ng clamp (2u/0.5u,
  5 us edge), and with a 1 us step limit. Fix: a 2u/1u clamp, 10 us edges and the 0.5 us step limit. The release
  case adds about 45 s to a run at -20 C and 25 s at 85 C.

- **A larger OTA stalled the operating points.** With 22 pair instances and two 12-deep load stacks a side
  (2200 and 2400 um2 of gate a side, no added current) the OTA's offset sigma fell from 0.20 to 0.25 mV to 0.13 to
  0.15 mV (tt, two draws of 30 samples), a cut of the OTA's share before trim from about 0.65 C to 0.40 C. The larger
  load slowed the mirror pole, so the core loop's phase margin fell from 58.7 to 46.9 deg at fast_hot (limit
  45 deg) and ptat_startup at slow_cold rose from 47.5 to 59.9 us. With 24 pair instances a side loop_core found no
  operating point at tt. Together with the resized buffer, the fresh operating point of code 1 at slow_cold failed
  dynamic gmin, true gmin and source stepping (about 100 s, then a transient operating point that stopped), and the
  Gray-order code sweep of trim_range at the ss crossing ran past its 20-minute limit. With the old OTA that sweep
  took 110 to 124 s, with the old or the resized buffer, while with the larger OTA and the old buffer it had not
  ended after 3 minutes. Code 1 at slow_cold converged in 11 to 13 s with either block resized alone. Cause: not
  found. Fix: the OTA is back at 12 pair instances and one 12-deep load stack a side, and its share of the error
  before trim stays.

Trim network and output buffer
------------------------------

- **A trim pin at mid-level drew 3.75 uA.** The first inverter was long, but its output crossed mid-level and the
  short second inverter conducted from rail to rail. Fix: both inverters 20 um long, 1.0 uA peak at tt.
- **A code pin held high drew 0.99 uA at tt and 27 C.** Its pull-down was one always-on device (w=0.3u l=100u,
  gate on vdd), so code -1 took 6.94 uA into its pins and the whole circuit 45.25 uA against 45 uA. Fix: four
  w=0.3u l=100u segments in series, 0.25 uA from a high pin and 40.06 uA at code -1.
- **A pull-down that let go of a high pin left an open pin high.** With its gate on the pin's own inverter output,
  the pull-down stayed off during power-up, and the first inverter's PMOS gate coupled the open pin to about
  0.58 vdd, which read as 1 in all ten power-ups of the trim cell alone. Fix: the pull-down stays always on.
- **A pull-down mirrored from ibias slowed the solver.** It took 16 to 38 nA from a high pin, but it tied the pin
  nodes to the bias net, and Sparse 1.3 then picked a pivot order with 266,760 fill-ins against 57,327 in the
  sampling deck at slow_cold (992 s against 306 s). An operating point with an open pin also stalled in gmin
  stepping, since the pin had no DC path while ibias was near zero. Fix: the pull-down is gated by vdd.
- **One long pull-down device made the DC code sweeps restart.** In a DC Gray-order sweep of the trim cell alone
  (ideal supply, cascoded PMOS into iptat, 10 kOhm pin drive) at tt, ss and ff at 27 C, ngspice fell back to gmin
  stepping at 8 or 9 of 127 steps with one l=100u device on each pin and at 18 or 19 with one l=400u device, but
  at none without a pull-down or with two or four 100u segments. Each fallback starts the point from zero, about
  1200 Newton iterations on the whole circuit, and with l=400u the sweep of trim_range at ss_hbt_bcs_cold ran past
  its 20 minutes in a whole CI run. What trips Newton in the single device was not traced. Fix: the pull-down in
  four 100u segments, with which the same sweep on the whole circuit fell back at none of 127 steps at fast_hot,
  slow_cold and both crossings (64 to 77 s each with eight runs sharing the machine, against 345 s alone at
  ss_hbt_bcs_cold with one 100u device). The walks of the trim search, whose step across code 0 changes up to six
  pins at once, still fall back at some mismatch samples (21 gmin starts in the 10 walks of tt and nine of its
  samples, against 11 before).
- **Operating points failed after a code change with an ideal current into iptat.** Nothing bounded the string
  voltage while Newton started from every select at 0 V, so gmin and source stepping failed and ngspice fell back
  to a transient operating point. Fix: the block bench feeds iptat from a cascoded PMOS source, as the core does.
- **First buffer cut rang.** With the nulling resistor at rhigh l=20u and an 8/2 output device the phase margin was
  58 deg and settling took 2.24 us at tt, since the output pole with 4 pF sat near the unity-gain frequency. Fix:
  a 16/1 output device and a larger nulling resistor, which puts the zero below the 4 pF pole.
- **Too large a nulling resistor or Miller capacitor.** At rhigh l=60u or more, or above 0.5 pF, the phase margin
  rose but a slow doublet stretched settling to 2.0 to 2.3 us. Fix: rhigh l=45u and 0.46 pF.
- **A long load mirror.** A 4/32 mirror (for 1.2 mV offset) put the mirror pole near 0.5 MHz and settling rose to
  1.97 us. Fix: back to 2/24, which leaves the buffer offset open (see below).
- **Kickback into the trim tap.** The pair's gate charge kicked the tap (about 330 kOhm) by up to -24 mV, with a
  0.25 us recovery, and settling took 1.60 us at slow_cold with a 7/7 pair. Fix: a 6/6 pair and minimum-width
  mux devices, 1.15 us. This cost offset: 1.5 mV sigma per buffer (30 samples at tt), against a 0.1 C budget
  line before trim, which the next entry takes up.
- **Buffer offset halved with a weak-inversion pair.** The 6/6 pair and 2/24 mirror gave 1.42 mV of offset sigma
  (100 followers at 0.6 V, tt), about 1.06 mV from the pair and about as much again from the mirror through a gm
  ratio of 0.58, so each buffer carried 0.28 to 0.40 C of the error before trim. A 2/48 mirror alone put its pole
  below the unity-gain frequency, and the sampling settle rose to 2.03 us at slow_cold. A 12/12 pair alone kicked
  the trim tap, and vptat took 1.64 us. Fix: a 90/2 pair (six 15/2 instances a side, each its own mismatch draw)
  in weak inversion, whose gm of 18 uS against 5.7 uS divides the mirror's share, with a 2/20 mirror. The Miller
  capacitor was raised to 1.47 pF to keep the unity-gain frequency near 2 MHz, and the nulling resistor cut to
  rhigh l=15u (49 kOhm). Offset sigma is 0.54 mV at tt (0.62 mV at slow_cold, 0.59 mV at fast_hot). Sampling
  settle is 1.36 us at slow_cold, and the margin is 69.3 deg at fast_hot with 2 pF and 63.5 deg with 3 pF, within
  a few percent of the old cut. A larger nulling resistor left a slow tail on vb (1.43 us at l=16u, 1.90 us at
  l=25u), and a smaller one took the 3 pF margin below 62 deg. The two buffers grow by about 1870 um2 of device
  area (per buffer: Miller capacitor +670 um2, pair gate +290 um2) and draw the same current.
- **The trim step left 1% of margin.** Once Rf was built from Rpt's shortened rppd units (l=9.57u) the string
  unit of rppd 2u/2.2u came to 0.108% of Rt, and the first whole sign-off run gave a largest step of 0.198 C at
  fast_hot against the 0.2 C limit (reach 10.93 C at slow_cold against 10 C). Fix: string unit l=2.09u, about
  0.103% of Rt, which splits the margin between the two rows.
- **The transmission gates' PMOS barely conduct** at tap levels of 0.46 to 0.79 V, so the NMOS halves carry the
  tap. With 10 mV across it at a 0.9 V tap a PMOS half passes 9e-11 A at ff and 85 C against 1.2 uA in its NMOS
  (kit card, one device each). An NMOS-only mux was tried for what the halves cost: their 254 PSP instances are
  about 40% of the circuit's, which sets the cost of every temperature step, and their wells at vdd lift the
  unselected mux nodes during a supply ramp (Benches). On that cell (289 MOS in the trim cell against 543), one bench
  at one corner with ``signoff sim``: trim at slow_cold code 2, 0.325 C after trim and -0.354 C before (0.327 C and
  -0.354 C with the gates), 122 s against 161 s; sampling_settle 1.357 us at slow_cold (1.357 us); model_agreement
  0.065 C at tt (0.068 C), 200 s against 289 s; and ptat_startup met in all 12 runs on 0.5 us steps, 41.7 to
  51.0 us, with no stall at fast_hot, -20 C and the 1 ms ramp. But trim_range's Gray-order sweep of all 128 codes
  at fast_hot failed at its first change of pin 3 (step 8) after gmin and source stepping and a transient operating
  point (10 minutes), and the same deck with KLU failed at step 40; without noopiter or with itl2=200 it had not
  ended after 400 s, where the sweep with the gates took 5 minutes under CI's load. Fix: none yet; the mux keeps
  its transmission gates, and the NMOS-only mux waits for a code sweep that converges on it.

Benches
-------

- **A trim operating point takes 4 to 7 s from scratch.** The whole circuit needs about 470 Newton iterations
  (gmin stepping) to converge from zero. A DC sweep of the code, each point starting from the last, took about
  100 s for the 128 codes, but in the second whole sign-off run it stalled at fast_hot sample 5: the step from
  code -41 to -40 threw Newton far off (NaN in an npn13G2 temperature limiter, singular matrix in Rf), gmin and
  source stepping failed from there, and the run ran into its time limit, while a fresh operating point at
  either code converged in 6 s. Smaller code steps (a quarter code with ramped pins) did not help. Fix: one
  fresh operating point per code. The trim search takes code 0 and both ends, interpolates the crossing of
  27 C, and tries a window of five codes around it until the window brackets 27 C; trim_range takes all 128.
- **KLU failed the code sweep.** With ``.option klu`` the sweep ran five times faster but stopped with a singular
  matrix at code -28 (floating nodes of the mux tree). Fix: none, the default solver stays.
- **The reading overflowed during gmin stepping.** The bench's reading source squared a node that a Newton
  iterate had put at 1e165, and ngspice stopped with "out of range". Clamping the ratio was not enough: the third
  whole sign-off run lost supply and startup at slow_cold to the derivative of the ratio, which squares its
  denominator (1e248). Fix: vb and vptat are clamped to +-10 V inside the reading source before the ratio is
  taken.
- **Power-up stalled 2 to 4 us into a 10 us ramp** with "timestep too small" in an npn13G2. With trapezoidal
  integration it failed at tt; gear integration (``method=gear reltol=1e-4`` for every run), a 0.5 us step limit
  and self-heating off on Qd cleared tt at -20 C, but the first whole
  sign-off run still lost 4 of 12 ramps (tt and fast_hot at 85 C, fast_hot and slow_cold at -20 C, all 10 us).
  Fix: ``chgtol=1e-16`` in the power-up decks. A smaller step limit, looser reltol, rshunt, or a tighter abstol or
  vntol alone did not clear them all.
- **A .nodeset from the code-0 solution did not pay.** With every node of the code-0 solution as a .nodeset, a
  fresh point took 37 Newton iterations against about 470, but each iteration took nine times as long (53 ms
  against 6 ms), and on the extracted core every point fell back to gmin stepping, about 90 s a point. Fix: trim_range takes all 128 codes in one DC sweep in Gray order, so one
  pin changes between neighbouring points and each point starts from the last (about 100 s a corner against
  589 s). About ten points of a sweep still fall back to gmin stepping on their own. A fresh operating point per
  code stays as the fallback of the whole sweep, and the trim search keeps fresh points.
- **Quarter-code steps with ramped pins failed.** Pins ramped between neighbouring Gray codes left a pin at
  mid-level, where both branches of its mux level conduct, and the sweep stopped with "timestep too small" at
  step 95.75. Fix: whole-code steps.
- **Two of 200 trim runs failed in the 100-seed run.** In slow_cold sample 88 the operating point of code 10
  failed gmin and source stepping and ended in ngspice's transient operating point, a false state with 1.495 of
  (kT/q) ln 8 across the PTAT resistor, and codes 11 to 13 converged from there to a state with VB at 84 mV. The
  running check refused them, and code 10 failed alone from zero as well. In fast_hot sample 35 the first point
  of the temperature sweeps failed at 85 C ("timestep too small"). Fix: a failed set of codes is read again from
  a Gray-order sweep of all codes, which reaches each code from its neighbour, and failed sweeps run again from
  -20 C. Both samples then ran through (trimmed error 0.69 C and 0.30 C).
- **The trim bench spent most of its time on two gmin-stepped starts at -20 C.** Both temperature sweeps began
  at -20 C from scratch (69 s for the two). Fix: they run from 85 C down, where the first point converges
  faster (45 s), through the same points.
- **The trim bench spent most of its time on fresh operating points and on model setup.** A fresh operating
  point of the whole circuit takes 1150 to 1480 Newton iterations with dynamic gmin stepping (11 to 15 s at tt),
  and a run made ten of them: three anchors (codes -64, 0 and 63), a window of four or five codes, and the first
  point of each temperature sweep. The later points of a temperature sweep take about 4 iterations each, but 1.5
  to 1.8 s, since each new temperature sets up the models of all 648 MOS and 477 HBT instances again. Fix:

  - The nominal sweep runs first. The reading of code 0 at 27 C interpolated from it, with a typical trim step of
    0.17 C a code, predicts the trim code, and the anchors are gone.
  - The window of five codes around the prediction is read in one session along a walk (tsense.trim.walk). The
    codes come in Gray order, each step changes one pin, and each point starts from the one before. A step that
    would move the tap by more than 8 codes starts a new DC sweep from scratch instead: at tt the step from code
    30 to -34 fell back to gmin stepping, and from code 1 the same walk was still in ngspice's transient operating
    point after 8 minutes. A window that does not bracket 27 C moves along the slope fitted to the codes read, so
    the bracket check still gives the code that a full search picks.
  - At code 0 the trimmed sweep would repeat the nominal one and is not run.
  - The two sweeps run in sessions of their own, each run again from -20 C if it fails.

  A larger itl2 (200) did not save the long walk step (50 s against 26 s for the walk), so no solver option
  changed. The model setup at each temperature stays. Times of ``signoff sim signoff/tsense.toml trim --corner
  tt --samples 0`` on a shared machine, before (commit 63e613b) and after, with trim code 0:

  ==========================  ============  ============
  Phase                       Before (s)    After (s)
  ==========================  ============  ============
  Extraction and set-up       14.4          13.4
  Anchors                     42.7          none
  Window                      55.4          30.5
  Trimmed sweep               39.5          none
  Nominal sweep               43.1          44.5
  Whole run                   195.5         88.6
  Whole run, CPU              193.9         88.0
  ==========================  ============  ============

  The printed figures agree with the old bench at tt, slow_cold and fast_hot within 0.0002 C, with the same trim
  codes. untrimmed_error_c moved by that much because the old bench echoed six digits of each voltage.
- **A walk's second run failed its fresh operating point.** On the redrawn core the model bench, which reads code 0
  alone first, walked the window at tt as two runs, [1, 3, 2] and [-2, -1], since no one-pin way crosses code 0
  within 8 codes. The fresh point at code -2 failed gmin and source stepping and the transient operating point, and
  the window was read again from the Gray-order sweep of all codes (about 4 minutes; fast_hot did the same). Fix: a
  step across code 0 changes every pin that differs at once when it moves the tap by 8 codes or fewer. The same
  window then took one run of 20 s, with the step from 2 to -2 converging from the point before.
- **A trim sweep's first point at 85 C crawled past 20 minutes.** On the core with Q2 as 256 units, the fresh
  operating point that starts each temperature sweep of the trim bench at 85 C stayed in dynamic gmin stepping
  past the bench's 20-minute guard in 1 of the 100 samples at ss_hbt_bcs_cold (sample 20081: the nominal sweep,
  then the trimmed sweep, so the sign-off stopped the whole run at 30 minutes) and in both ff_wcs crossings at
  code 2 (the retry from -20 C gave their figures). Every one of those points begins with a NaN in the
  temperature limiter of an npn13G2's self-heating on the first Newton step, and gmin stepping then decides the
  point, as for ptat_startup's DC point. Tried on the stalled decks: a fixed count of 20 gmin steps failed, and so
  did source stepping and a 100 us transient operating point with stepping off; the same sweeps started at -20 C
  converged in 46 to 75 s. Fix: the sweeps start at -20 C, and a sweep that gives no readings within 8 minutes
  (SWEEP_MINUTES) runs again from 85 C, so the retry fits inside the sign-off's 30 minutes for the bench. Cost:
  none in a run without a stall.
- **A fresh point spent 100 Newton iterations that could not converge.** The trace of a fresh operating point of
  the whole circuit (slow_cold, code 0, -20 C) shows ngspice's plain Newton iteration running its full count first:
  its first step from the junctions' initial voltages meets the NaN in the self-heating limiter, so it cannot
  converge, and only then does gmin stepping start and find the point. Fix: the transistor trim decks set
  ``.option noopiter``, which skips that attempt in the operating-point routine; the model's decks do not need it.
  An ``op`` there took 19 s against 49 s, with v(vb) the same to 1e-8 V. A DC sweep's first point still runs a
  plain iteration of its own (itl2, 50 iterations) before it calls that routine, so there the option saves less:
  13.4 s against 15.1 s for a one-point sweep at 25 C.
- **Trim sweeps from an end of the range crawled or failed in some samples.** With the sweeps from -20 C, a
  whole trim run of 33 on KLU (``signoff sim signoff/tsense.toml trim -j 8``) lost 6 of 65 first points at -20 C
  to singular matrices (the trim string and mux, a PSP internal node, a Q unit of the core), and slow_cold sample
  8 at code -6 then crawled in gmin stepping on Sparse past its 8-minute guard; the retry from 85 C gave its
  figures. An ``op`` of the same circuit at -20 C converged in 14 s on Sparse: the DC sweep's own first plain
  iteration, which noopiter does not skip, leaves gmin stepping worse off, and an ``op`` before the sweep did not
  help. Tried on the six failed cases, the sweep in two halves from the middle (25 to 85 C, then 20 to -20 C in the
  same deck) converged in all six on Sparse and in five on KLU. The halves are also faster: 52 s on KLU and 61 s
  on Sparse for both at slow_cold, code 0, against 86 s for one sweep from -20 C on Sparse; KLU's one sweep from
  -20 C took 48 s. The readings are those of the sweep from -20 C within 0.0002 C (slow_cold: 0.32735 C after trim
  and 0.5415 C over the nominal sweep, against 0.32734 C and 0.54135 C), and a whole trim run at slow_cold took
  137 s on KLU first (161 s on Sparse first) against 202 s. With KLU first, the whole CI run on a fresh clone then
  lost 12 of 66 KLU decks, most at the first point of the half from 20 C, each costing about 90 s before the retry
  on Sparse. Fix: the halves on Sparse first, then on KLU, and the sweep from -20 C on Sparse as the last try.
  Most of what is left is the kit's: each temperature step costs about
  2 s whatever the solver, since every sg13_hv MOS instance carries its own PSP model card and ngspice sets up
  each card and instance again at each temperature (perf on a sweep of the model bench: PSP's setup_model and
  setup_instance and the pow calls in them take about 45% of the run; 11 points took 22 s more than one, with
  only 40 more Newton iterations).
- **The whole CI run stays over 30 minutes and 3 core-hours.** On the core with Q2 as 256 units a fresh-clone run
  of ``.ci/run`` (commit 3681034) was past 42 minutes when it was stopped. Three attempts since, each timed on a
  fresh clone with an empty HOME on 8 cores or on the benches it touches:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Result
     * - ``.option noopiter`` on the transistor trim decks, and the trim sweeps in two halves from the middle on
         KLU first (commit 1fbc637)
       - green, 44.8 minutes and 15,593 s of CPU; KLU lost 12 of 66 sweep decks, each about 90 s before the
         retry on Sparse, and the trim bench's 33 runs took 6,867 s
     * - the halves on Sparse first (commit 0d8d48a)
       - green, 36.7 minutes and 13,127 s of CPU; no trim deck needed a retry, and the trim bench's 33 runs took
         6,033 s under CI's load (161 s alone at slow_cold); the next run of the same circuits and benches
         (commit 79d9ff4) gave the same figures in 33.9 minutes and 11,635 s
     * - the NMOS-only trim mux (Trim network and output buffer)
       - a trim run at slow_cold in 122 s against 161 s and the model bench at tt in 200 s against 289 s, and
         ptat_startup on 0.5 us steps with no stall, but trim_range's code sweep at fast_hot failed; not kept

  Cause: the run is CPU-bound. In the 0d8d48a run the tsense configuration's runs add to 12,950 s (trim 6,033 s,
  the model bench and its planted fault 2,385 s, ptat_startup, startup and the start-up fault 2,803 s, trim_range
  633 s, the rest 1,096 s), crossed.toml took 1,206 s and core.toml 53 s. Each temperature step costs about 2 s in
  the kit's per-instance PSP set-up (above), and the trim and model benches step the temperature 44 and 106 times
  a sweep. The sign-off starts the runs in the order of the specification's rows, so the model bench, whose runs
  are the longest (5 to 11 minutes), starts last and its planted fault after it. With the pull-downs in four
  segments (commit 9451618) the run took 55.3 minutes and 18,164 s: the tsense configuration's runs add to
  15,133 s (trim 7,637 s, ptat_startup 3,362 s, the model bench 1,476 s, trim_range 258 s against 1,156 s in the
  089f243 run, the rest 2,400 s), its three planted faults 1,052 s after them, crossed.toml 12.9 minutes and
  core.toml 1.6. Fix: none yet; signoff/pending (ci-time) holds the figures. The levers left are the NMOS-only mux
  once a code sweep converges on it, and fewer fresh operating points a trim run.
- **ptat_startup's DC reference point at slow_cold and -20 C slowed down with the pull-down segments.** In the
  9451618 run both slow_cold runs at -20 C took 1,009 and 1,111 s against 145 and 203 s before, with the string's
  rppd units reported past their vmax about 3,000 times while gmin stepping found the point. The same operating
  point in a deck of its own (the same cells, options and saved vectors) took 56 s. Cause: not traced; the new
  stack nodes move Sparse 1.3's pivot order, and the point is decided by gmin stepping. Fix: none; the runs end
  with their figures and stay inside the sign-off's 30 minutes.
- **loop_buffer's operating point stalled at one crossing.** In ``make crossings`` on the present core the
  loop_buffer deck at ff_wcs_hot (ff MOS, wcs passives and HBT, 3.0 V, 85 C) stayed in dynamic gmin stepping for
  18 minutes, where the same deck took one to two minutes at the nine other crossings and at the three sign-off
  corners. It was stopped, and the record's table was written from that run's values (doc/crossings.rst). Fix:
  none yet; the device and the circuit's state at the stall have not been traced, and signoff/pending holds it.
- **The first Gray-order bench put trim6 at the wrong level.** An operator-precedence slip in the pin
  expression drove trim6 to 2.29 V at code 0. The check that trim_range makes of code 0 against a fresh operating
  point (27.00 C against 15.50 C) caught it before any run of sign-off. Fix: the expression in parentheses.
- **Ten or more OTA followers in one deck found no operating point.** The mismatch copies of the model's 1000-sample
  run put the OTA in a follower through a 0.35 V level shift, so that its output sits at the running ng. With 40
  copies in one deck, gmin and source stepping failed and ngspice fell back to a transient operating point whose
  offsets spread 30 mV, against 0.23 mV from the ota_offset row. Cause: the false point, not the OTA (three copies
  alone gave offsets of 0.02 to 0.2 mV). Fix: every copy starts from a .nodeset of its typical operating point, ten
  copies a deck (a deck of 100 took 320 s against 3 s for one of 10), and a deck whose source stepping fails stops
  the run.
- **The budget's deck of 3505 model instances stalled.** One ngspice deck held every card of a corner's budget,
  and its first code sweep ran past four minutes, against 40 s for the 1000 cards of the model's sample run.
  Cause: the time of one deck grows faster than its number of instances. Fix: the cards run 500 to a deck
  (about 10 s a deck), and the results are joined in order.
- **Power-up at slow_cold and -20 C ran four to five times as long as at tt.** The start-up bench took 299 s for the
  10 us ramp against 71 s at tt and -20 C, with the same time points and Newton iterations (1102 against 1121
  accepted, 174 against 177 rejected, 3490 against 3561 iterations) and no "timestep too small" or source stepping.
  Factorization took 256 s of it against 45 s. Cause: Sparse 1.3 takes its pivot order from the first time point,
  with the supply at 0 V and every device off, and at slow_cold that order left 166k fill-ins against 36k at tt.
  The order moves with small changes of the cells. ``.option klu`` in startup.sp, ptat_startup.sp and idd.sp took
  the same steps, with the settle time and vce_max within 3 ns and 1 uV, and every power-up run in 17 to 58 s on
  the earlier core. On the present core and buffers it failed instead: in the whole sign-off run 2 of 12 start-up
  runs (fast_hot, -20 C, 10 us ramp) lost the operating point at the final supply, and 2 of 12 ptat_startup runs
  (tt, -20 C, 10 us) stopped with "timestep too small" in an npn13G2 2.5 us into the ramp. The power-up decks are
  back on Sparse 1.3, and their run time at slow_cold and -20 C stays. With Sparse the ptat_startup stall at tt and
  -20 C remained; chgtol=1e-17 (from 1e-16) in ptat_startup.sp cleared it (43.74 us, as a 0.25 us step limit gave
  43.60 us, and as the old buffer gave 43.74 us). The start-up deck still stalled at fast_hot, -20 C and the 1 ms
  ramp (187 us into the run, npn13G2 x501 of the extracted core) with chgtol at 1e-16 or 1e-17, fixed below.
- **KLU broke operating points at full supply.** In the sampling bench, whose run starts from an operating point
  with the supply up, KLU ended in a singular matrix in the trim string at slow_cold, gmin and source stepping
  failed, and the transient operating point stopped with "timestep too small"; the trim bench failed the same way
  at tt. Fix: sampling and the DC benches keep Sparse.
- **A power-up could end away from its DC state and still pass.** The start-up bench printed settle_us whenever the
  final reading lay within 7 C of the die temperature. Fix: an operating point at the final supply follows the
  transient. It counts only with the PTAT resistor voltage within 10% of (kT/q) ln 8, and settle_us is printed
  only when the final reading lies within 0.1 C of it. The difference is printed as final_dc_error_c (at most
  1.0e-5 C over the 12 runs), and a run cut short 40 us after the ramp gave 1.18 C and no figure.
- **The start-up bench stopped at fast_hot, -20 C and the 1 ms ramp.** The run ended with "timestep too small"
  186.676 us into the ramp, at 0.672 V of supply, naming a Q3 unit (x501), and printed vce_max_v although the circuit
  never started. A rerun with every vector saved showed the core still off (vbcore at 0.110 V, x501 at 8.5e-19 A,
  0.1 mV across the PTAT resistor) and the trim decoder waking: its inverters had just begun to resolve (trim1_inv
  rising through 0.58 V), so the pass devices of the mux tree began to conduct. Before that, the tap and the mux
  nodes floated, lifted to about 0.53 V by the junctions of the PMOS pass halves and by the gate-to-well
  capacitance of the vptat buffer's 90/2 pair. In the last accepted step mux2_16 fell from 0.49 to 0.26 V as it
  discharged into the string, and no step after it converged. A DC sweep of the supply from 3.6 V down stayed on
  the running branch to 0.72 V, where the sweep itself lost convergence, so no fold of the running state lies above
  the stall. Runs that moved the device named but kept the event stopped at the same instant: Q3 as two Nx=2 units,
  self-heating off on Q3 and Qd or on every npn13G2, gmin=1e-13, and 1 TOhm leaks on vbcore or on every internal
  node of both buffers. Runs that changed the event went through: the earlier 6/6 buffer pair (25.39 us, 0.705 V),
  a 0.25 us step limit, and ``.option rshunt=1e12``. Cause: an abrupt discharge of floating mux nodes when the
  decoder wakes, on 0.5 us steps that the slow ramp had allowed. The circuit does this harmlessly, so it keeps its
  pair. Fix: ``rshunt=1e12`` in startup.sp, which costs no run time, where the step limit doubles the steps of
  every run. It moves the reading at the final supply by 0.005 C (vptat by 18 uV) at fast_hot and -20 C, in the
  transient and its DC point alike. All 12 runs then give figures (settle 18.7 to 53.5 us, vce_max 0.543 to
  0.724 V, final reading within 3e-5 C of the DC point), and that run gives 25.43 us and 0.705 V. The fix was found
  by trial, so a change of the trim, the buffers or the deck can bring the stall back. In ptat_startup.sp the same
  shunt brought it back (187.841 us), so that deck keeps its transient unshunted. vce_max_v is now printed only with
  settle_us, under the same running check.
- **The redrawn core brought the stall back in ptat_startup, and Sparse slowed every power-up.** With Q2 as 256
  units, ptat_startup at fast_hot, -20 C and the 1 ms ramp stopped at 187.3 us, at the same wake-up of the trim
  decoder. A 0.25 us step limit let it through (settle 50.6 us), and chgtol=1e-16 did not. The same core made the
  Sparse 1.3 runs very slow, since that solver takes its pivot order from the first time point with every device
  off: the start-up bench at slow_cold and 85 C ran past 12 minutes where KLU took 45 s with the same figures
  (settle 57.86 us, vce_max 0.552 V). Fix: the power-up decks (startup, ptat_startup, idd) run on KLU, ptat_startup
  on a 0.25 us step limit, and ptat_startup's DC point goes back to Sparse with its node shunt, because with KLU it
  failed gmin and source stepping at fast_hot and -20 C. All 12 start-up runs and all 12 ptat_startup runs then
  give figures (signoff sim at tt, slow_cold and fast_hot on the extracted core).
- **ptat_startup judged settling against its own end values.** Both cases were checked only to end within 10% of
  (kT/q) ln 8, so a slowly creeping end state would read as settled. Fix: an operating point at the final supply
  with both hold sources at their final levels (vhold_pmos had no DC value of its own, and left alone the clamp
  would hold pg at vdd with the core off). Both end values must lie within 0.1% of it. At fast_hot and -20 C that
  point failed gmin and source stepping, and its transient operating point ran past 12 minutes. With
  ``option rshunt=1e12`` set for the point alone it converges in about 11 s, and the shunt moves the PTAT voltage
  there by 0.02%. The start-up kick fault still leaves the core off after the release (release end value -99.98%
  from the point at tt and -20 C), so it gives no figure.
- **ptat_startup's DC point, taken after the transient, hung at slow_cold and 85 C.** With the node shunt and
  Sparse the point after the transient was still in dynamic gmin stepping after 9 minutes at slow_cold and 85 C
  (both ramps), where the other ten runs gave figures. Taken alone, from a fresh start, the same point converged in
  8 to 16 s on either solver. Cause: the unselected nodes of the trim mux hang between off pass transistors, so
  the first Newton step of every one of these points meets a singular matrix (a PSP internal source node, an
  rhigh internal node) and gmin stepping decides the point; which solver and which shunt carry it through changes
  from one corner temperature to the next. A trial of the fresh point at all six corner temperatures (op alone,
  each source at its final dc value): Sparse converged at all six (20 to 86 s on a loaded machine); KLU failed at
  slow_cold and 85 C; KLU with the 1 TOhm shunt failed at fast_hot and -20 C and at tt and 85 C, and found the
  off state at slow_cold and -20 C; a .nodeset of the loop's nodes failed at tt and 85 C. Fix: each source of
  the deck carries its final level as its dc value, the point is taken before the transient on Sparse with no
  shunt, and the transient goes back to KLU. The end values then lie within 1e-7 of the point, where the shunt
  had put them 1e-4 to 2e-4 away.

- **The model's unit run drove Q1's new units at four times their current.** The unit drives were scaled by the
  emitter count (512 for 64 Nx=8 and for 256 Nx=2 alike), so each Nx=2 unit of Q1 ran at 15 to 60 nA against its
  7.8 nA in the circuit, and the fitted law read Q1 off its range: model_agreement reached 1.00 C at fast_hot in the
  whole sign-off run. Fix: the drives scale with the instance count (3.75 to 15 nA for Q1's units).
