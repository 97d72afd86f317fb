Design review
=============

The plan was reviewed before design work by reading the specification, the limits and the kit's model files,
with hand arithmetic and no simulation. Each finding below is a concrete failing case. The plan carries every
fix, and the last column names the test or run that covers it now, or the part it waits for.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Qd of 96 Nx=1 instances against a Q3 of 16 draws only 0.063 Ipt at 27 C, mostly IBENP, which no HBT
       corner moves; VB spread 14.0 mV open against 13.3 mV with Qd (ratio 1.05)
     - serious
     - Qd is 48 Nx=8 instances, about 50 times Q3's emitter area, for Icd near 0.45 to 0.5 Ipt; the datasheet
       must say that part of the reduction is dilution by a current the kit does not vary
     - ``make qd-sweep`` (Icd/Ipt at hbt typ, bcs and wcs over Qd and Q3 sizes); the vb_spread bench
   * - Untrimmed error at slow_cold and fast_hot with 16 unit instances, a 7% rhigh share in Rpt and Rt of rppd
       alone: Rt/Rpt moves -0.9% and +1.2% with the res corner (-2.9 C, +2.7 C) on top of 2.2 C sigma
     - serious
     - Rf is built from the same rhigh and rppd units as Rpt in the same proportion; Q1 is 64 Nx=8 instances
       and Q2 64 Nx=1, so the area-ratio error is 0.1 sqrt(2/64)
     - untrimmed_error over 10 samples at each corner; a 100-seed trim run at both extreme corners outside
       CI is still to be made
   * - A 400 um2 OTA pair gives 0.32 mV offset sigma and the NMOS load adds 0.2 to 0.5 mV, so a 30-sample
       sigma fails about half the time
     - serious
     - pair and load about 1000 um2 each, load in strong inversion with long L, designed for 0.23 mV; the core
       loop must clear the pole of the large gates
     - ota_offset (30 samples); the pair and load shares from the OTA block bench; loop_core at every corner
   * - P4's drain (string top) moves 0.43 V against P1's over temperature, so with lambda = 0.02/V the trimmed
       error gains -0.77 C at 85 C and +0.60 C at -20 C
     - serious
     - P1 to P5 and Pd are cascoded
     - trimmed_error_corners; I(P4)/I(P2) over -20 to 85 C in benches/core_mirror.sp
   * - A power-up per trim reading makes about 1260 transients of 1.3 ms per sign-off run, about an hour
     - serious
     - transients only for the rows about time; the trim search, the sweeps and the 128 codes are operating
       points in one ngspice session for each run, each checked against the zero-current state, so the
       start-up leg must act at DC
     - the trim and trim_range benches refuse any point whose PTAT resistor voltage is off (kT/q) ln 8 by
       more than 10%; CPU time of each bench in the README
   * - A weak-inversion buffer pair slews its Miller capacitor at 0.64 V/us, using 1.5 of the 2 us at
       slow_cold on vb
     - serious
     - pair in strong inversion (Vov about 0.2 V) with a nulling resistor
     - sampling at every corner; loop_buffer at every corner
   * - dVbe is 55.0 mV in the kit (NF = 1.018), not 53.8 mV
     - minor
     - Rpt sized from the kit figure
     - benches/core_mirror.sp prints dVbe and Ipt
   * - A trim pin left at mid-level puts a minimum-length inverter at its trip point and half-opens both mux
       branches of that bit
     - minor
     - long-L first inverter on each pin
     - benches/trim_block.sp sweeps trim6 through mid-level and prints the peak supply current
   * - The trim sensitivity varies 0.2% across corners and 13% along the string
     - minor
     - a uniform string of 0.105% steps meets both trim rows
     - trim_span and trim_step
   * - Mirror mismatch was missing from the untrimmed budget (P4 against P1 and P2 is 1.6 C per 1%)
     - minor
     - added to the budget; the mirror legs are sized for about 0.1% current sigma
     - untrimmed_error over samples
   * - The sensitivity of the reading was misstated
     - minor
     - 162 C per unit of relative VPTAT error, 78 C per unit of area-ratio error
     - the model, when built
   * - A Q2 unit moved from the common centroid to the array edge passes DRC, LVS and every simulated row,
       because extraction adds only capacitance and the kit draws mismatch per instance regardless of place
     - serious
     - the project's layout check computes the centroid of each matched HBT group and mirror group from the
       drawn shapes and their wiring and fails on any offset; the planted layout fault moves one unit
     - ``make layout-check`` in CI; the fault ``tests/faults/centroid.patch`` in signoff/core.toml

Found sound in the same review: the loop polarity through Mn and Pd, the OTA input levels, the mirror headroom,
the collector-emitter voltages, the absence of a second non-zero equilibrium, the buffer ranges, the
collector-substrate leakage and the quadratic conversion.

Review of the first cut
-----------------------

The first cut was reviewed as netlists and benches, run once whole on a fresh clone and probed at a few corners with
its own benches. Each finding is a case that was shown.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The start-up is shown only by capacitive coupling: with the kick's source on va, pg or vr, ptat_startup
       still settles in about 40 us at tt and slow_cold, because the Miller capacitor couples ng up with the
       supply ramp; a DC sweep of the supply does not converge point by point
     - serious
     - ptat_startup also holds the generator in its zero-current state with the supply steady and releases it,
       which must end running
     - ptat_startup at every corner, both temperatures and both ramps; the fault
       ``tests/faults/startup_kick.patch`` in signoff/tsense.toml
   * - VB leans on a Qd current that no corner moves: IBENP is 58% of Icd at tt, and halving it moves the
       trimmed error by up to 0.69 C; with it doubled the operating point did not converge
     - serious
     - a recorded run of Qd's non-ideal and parasitic base currents at x0.5 and x2, the doubled case explained,
       and the dependence stated in the datasheet
     - ``make qd-sensitivity`` (doc/qd_sensitivity.rst): IBENP, IBEIP and IBEN of Qd at x0.5 and x2 through the
       trim bench on the extracted core, and the doubled case, which is numerical
   * - The extracted netlist may regroup parallel Nx=1 npn13G2 into nx=8 devices, which would halve the mismatch
       draws of Q2
     - serious
     - the layout check counts the npn13g2 instances and their nx on each net set of the extracted netlist
       against the schematic and fails on any difference; every dummy is Nx=2, so no count equals a width that
       the schematic uses
     - ``make layout-check`` in CI (64 x nx=8 on ve, 64 x nx=1 on va, 4 x nx=1 on vb, 48 x nx=8 on qd,
       76 x nx=2 dummies, equal to the schematic)
   * - The README lost its Sign-off and Running sections
     - minor
     - restored: signoff, what SIGNOFF PASS and OPEN mean, the two set-up commands and the folder table
     - the README; .ci/run calls its test command
   * - Every HBT runs below the model card's stated Vbe range (0.65 to 0.96 V); at fast_hot and 3.0 V Q1 sits at
       0.41 V
     - minor
     - none within 45 uA; the datasheet states it with the PTAT ratio against temperature at each corner
     - ``make vbe-range`` (doc/vbe_range.rst): each HBT's Vbe at -20, 27 and 85 C and the PTAT share against
       temperature at each corner and 3.0 V; the core's own row ptat_ratio (signoff/core.toml) holds the ratio
   * - The buffers' stability is measured at one load (2 pF), while sampling presents 0.55 pF and 2.55 pF
     - minor
     - the datasheet states the stable load range from a run of loop_buffer from 0.5 pF to 4 pF
     - ``make buffer-loads`` (doc/buffer_loads.rst): both margins at 0.5, 1, 2, 3 and 4 pF at each corner
   * - CI is near its 30-minute aim, three quarters of it in trim_range's 128 fresh operating points a corner
     - minor
     - trim_range takes every code in one DC sweep in Gray order, one pin changing a step, with fresh points as
       the fallback: 99 to 109 s a corner on the extracted core against 589 s
     - the whole CI run on a fresh clone with the extracted core and the model bench: 1555 s; bench times of that run in the README

Review of the drawn core, the model and the records
---------------------------------------------------

The drawn core, the model, the budget, the records and the datasheet were run whole on a fresh clone and read
against the circuits, the layout and the benches. Each finding is a case that was shown by a run or by the lines
cited. Rows that later work fixes say so and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The trimmed error passes 2.0 C with Qd's IBENP doubled: slow_cold sample 9 trims to code 8 and reads
       +2.14 C at 85 C; IBENP follows no corner, and the recorded run was at tt only
     - serious
     - open: the Qd sensitivity record now runs at slow_cold, fast_hot and both crossed corners, at nominal
       matching and at sample 9 with the kit's mismatch sections, and it reproduced the case on the earlier core
       (2.137 C, code 8); Qd's size was weighed on the model against the crossing shift and stays at 48 Nx=8;
       the record has not been run on the present sizes
     - ``make qd-sensitivity`` and the Qd table of ``make budget``, neither yet run on the present sizes;
       signoff/pending (qd-sensitivity-record)
   * - The layout check counted ``m=`` as separate instances, so an extracted netlist collapsed to one
       ``npn13g2 nx=1 m=64`` line per net passed, though the kit draws one mismatch sample per instance line
     - serious
     - the check counts instance lines per net and Nx, and a line with m > 1 in a matched group (Q1, Q2, Q3, Qd,
       and the mirror's P1, P2 and P4 on s1, s2 and s4) is a violation; the mirror's PMOS lines are counted
       against the schematic as well; an instance line it cannot parse stops the check
     - tests/test_layout_check.py (extracted_match.spice with m=2 now fails, one m > 1 case a group, garbled
       lines); ``make layout-check`` in CI
   * - The noise of a reading is integrated only to each buffer's -3 dB frequency (0.069 C rms, against 0.116 C
       to 100 MHz)
     - serious
     - open: the noise bench is to integrate until the spectrum has fallen away, at the three corners
     - not covered yet
   * - About 76% of the VB spread reduction (ratio 1.96) is dilution; IS alone at its corner factors gives 1.59
     - serious
     - open: the split between Qd's tracking of IBEI and dilution is to be recorded and stated
     - not covered yet
   * - The model's m3, m4 and offsets come from the whole-circuit run it is compared with, m1 is fixed, and only
       two codes are compared
     - serious
     - open: every parameter is to come from a block run, and the readings compared at every visited code
     - not covered yet
   * - The planted Rf fault moves no figure of the model; it is caught only because the model fixes Rf at ten
       Rpt
     - serious
     - open: a slip planted in the generator that a block run carries into the model's figures
     - not covered yet
   * - The datasheet's typ (0.007 C) is the conversion's residual on its own fit, below its min; min and max
       come from 10 draws
     - serious
     - open: typ as the median over mismatch at tt, min and max from the 100-seed and 1000-sample records
     - not covered yet
   * - The budget's odds for the stretch row take the sample yield to the 30th power, though the same 10 draws
       repeat at three corners
     - serious
     - open: the odds are to use the 10th power
     - not covered yet
   * - The power-up bench accepted a final reading up to 7 C away from the die temperature, so a power-up that
       ended in a wrong state could still print a settle time
     - minor
     - an operating point at the final supply follows the transient; it counts only with the PTAT resistor voltage
       within 10% of (kT/q) ln 8, and settle_us is printed only when the final reading lies within 0.1 C of it
     - startup_settle in CI (final_dc_error_c printed beside it); a run cut short 40 us after the ramp gave
       1.18 C and no figure (by hand, on the bench's own deck)
   * - Single cuts join the HBT rows to the vss bus, which puts 10 to 20 uV between emitters carrying 0.2 to 1 uA
       (0.06 to 0.11 C before trim), not simulated with capacitance-only extraction
     - minor
     - via arrays: 3 x 4 Via2 and 6 x 4 Via3 where each emitter line meets the vss bus, 3 x 3 Via3 where each
       track meets its bus
     - DRC and LVS of signoff/core.toml in CI; the wiring's resistance is still not simulated, since the
       extraction holds capacitance only
   * - The mirror stack has no end dummies, so P1 holds both end rows of the matched block
     - minor
     - an off w=2u l=32u row (gate, source, drain and well on vdd) at each end of the P1, P2 and P4 block, in the
       schematic too
     - LVS of signoff/core.toml in CI; ``make layout-check`` (the mirror counts leave the off rows out, P1, P2
       and P4 centroids 0.000 um)
   * - The Rf fault patches the generated cells/trim.spice, which regenerating undoes
     - minor
     - open: the slip is to be planted in the generator
     - not covered yet
   * - Records: 5.31 C and 5.55 C are different rows, the README's model figures predate the last model bench,
       two tt sigmas from the same draws differ, the budget's "curvature" is the model's own residual, the Q1
       against Q2 share also holds Q3 and Qd, and the pin current has no record
     - minor
     - open: the restated datasheet and budget are later work; the figures that this change adds to the
       README and the records name their run
     - not covered yet

Review of the work plan for margin, the model and the drawn IP
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The margin target before trim and the Qd demand pull against each other: IBENP x2 moves the untrimmed
       reading +1.96 C at tt, so at the ss crossing 1.53 + 1.96 + 4 x 1.21 = 8.3 C, while Qd open roughly
       doubles the HBT corner shift
     - serious
     - Qd was weighed first (it stays at 48 Nx=8), and each Qd case records its untrimmed reading beside its
       trimmed error; the margin target is held on the kit's own card; sampling_settle and trim_step are kept as
       budgets
     - ``make qd-sensitivity``, and the margin tables that ``make model-samples`` and ``make trim-seeds`` write,
       none yet run on the present sizes (signoff/pending); sampling_settle and trim_step in CI
   * - Sampled rows at the crossed corners would reuse the sign-off's ten draws (within -4.84 C, while other
       draws reached +7.04 C) and add about 2,300 core-seconds to CI
     - serious
     - signoff/crossed.toml runs the two crossings at nominal matching; the sampled crossings live in the model's
       1000 samples and in the sampled trim record (50 samples a crossed corner), which takes another draw
       (``--seed 2``)
     - signoff/crossed.toml in CI; ``make model-samples`` and ``make trim-seeds`` (not yet run on the present
       sizes)
   * - The simulation load of the margin work: Qd cases at four corners with ten samples and 100 seeds at four
       corners are 640 trim runs, about 2.3 hours of the whole machine
     - serious
     - the design was iterated on the model in exploratory runs (500 samples a corner and option, not kept as a
       record); the transistor confirmation runs at the two crossed corners only, over 50 samples a corner, and
       the Qd cases at nominal matching and sample 9
     - doc/design_notes.rst (Margin before trim); ``make trim-seeds`` and ``make qd-sensitivity``, not yet run on
       the present sizes
   * - Requiring equal trim codes makes the model's agreement a coin toss (one step is 0.19 C)
     - serious
     - open: readings are to be compared at every code either search visits, codes more than two steps apart
       failing
     - not covered yet
   * - The start-up fault is lost once start-up is drawn, since the patch edits only cells/startup.spice
     - serious
     - open: the patch is to cover the schematic and the layout script once start-up is drawn
     - not covered yet; start-up is still a schematic, so the patch reaches what sign-off simulates today
   * - The Qd sensitivity record built its HBT card from the plain sections, which hold no per-instance draw
     - minor
     - a sampled case takes the card and its parameters from the kit's mismatch sections and the seed of the
       sample, with the blocks in the sign-off tool's order; on the core as it was, sample 9 at slow_cold gave
       -3.704 C untrimmed and 0.711 C trimmed, as in the sign-off run
     - tests/test_qd_sensitivity.py (headers of a sample and of nominal matching); ``make qd-sensitivity``
   * - More files name rptat than the planned split lists (loop_buffer_load, plots.toml, the test bench's block
       list)
     - minor
     - open: the split into the resistor array is later work
     - not covered yet
   * - Q1's Vbe at fast_hot and 3.0 V is already below the card's range, and more instances at the same current
       lower it by about 18 mV a doubling
     - minor
     - Q1 keeps its 512 emitters and its current as 256 instances of Nx=2, and the card's IS is linear in Nx, so
       its Vbe does not move
     - ``make vbe-range`` (doc/vbe_range.rst)

Review of the first landing of the margin work
----------------------------------------------

A whole CI run on a fresh clone was read with the netlists, the power-up, start-up and sampling decks, the design
notes, the review table, signoff/pending and the crossed configuration, and a review of the repair plan added
findings 55 to 57.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The built sizes do not reach the margin target before trim: nominal plus four sigma of the model's 1000
       samples is +7.00 C at the ss crossing and -7.03 C at the ff crossing, Q2's 64 units carrying 80% of the
       variance of the area ratio
     - serious
     - options weighed on the model at both crossings (doc/error_budget.rst, Sizing for the margin before trim);
       Q2 is now 256 Nx=1 units at four times Ipt through a P1 of sixteen units, which halves Q2's term at the
       same unit current and keeps Q1's Vbe, for 38.3 uA at tt; the core is redrawn for it
     - ``make model-samples`` on the extracted core as built: +1.488 + 4 x 1.135 = +6.03 C and -1.730 - 4 x 1.070
       = -6.01 C (doc/model_samples.rst); the 100-seed trim record at both crossings on transistors, +1.515 + 4
       x 1.079 = +5.83 C and -1.684 - 4 x 1.063 = -5.94 C (doc/trim_seeds.rst)
   * - A binding row has no figure: startup at fast_hot, -20 C and the 1 ms ramp stops with "timestep too small"
       at 0.67 V of supply, and vce_max is printed for a run that never started
     - serious
     - the state at the stall was traced: every device off, and the trim decoder waking, whose mux nodes,
       lifted to about 0.53 V while floating, discharge within one 0.5 us step; no fold of the running branch
       above it; ``rshunt=1e12`` in startup.sp lets all 12 runs through (design notes, Benches); vce_max_v is
       printed only with settle_us
     - the startup bench at all 12 corners, ramps and temperatures in the whole CI run
   * - sampling.sp writes both outputs' settle times to one variable, so a failed vptat measure leaves vb's figure
       printed a second time
     - minor
     - none needed, since the sign-off refuses a run whose failed measure feeds another figure; no copy with the
       switch held open was run in this work
     - the sampling bench in signoff/tsense.toml and signoff/crossed.toml
   * - ptat_startup.sp judges settling against its end values, checked only to lie within 10% of (kT/q) ln 8
     - minor
     - an operating point at the final supply with both hold sources at their final levels, taken before the
       transient from each source's dc value, on Sparse with no node shunt (after the transient it failed at
       fast_hot and -20 C without a shunt and hung at slow_cold and 85 C with one); both end values must lie
       within 0.1% of it, and lie within 2e-7 in all 12 runs
     - the ptat_startup bench at all 12 runs; the start-up kick fault (release end value -99.98% from the point)
   * - The buffer's comments do not follow from the kit's mismatch figures (mirror 0.31 mV against 0.50 mV), and
       the slew margin at slow_cold is not stated
     - minor
     - comments give 0.47 mV for the pair and 0.50 mV for the mirror from the kit's figure, 0.69 mV predicted
       against 0.54 mV measured, and about 0.70 V/us of slew at slow_cold; signoff/crossed.toml runs the
       sampling row at both crossings (1.35 us at ss_hbt_bcs_cold)
     - the sampling row in signoff/crossed.toml
   * - The pending list is not all true: the stretch row is met in that run (2.63 C) while its line says missed
     - minor
     - signoff/pending holds only what is unmet, each line with its present figure
     - CI prints signoff/pending after the verdicts
   * - A model target at 6.7 C leaves the 100-seed confirmation to chance, since a sigma from 100 seeds is
       uncertain by about 7%
     - serious
     - the model's target is 6.3 C at both crossings, and the transistor confirmation runs 100 seeds a crossing
     - ``make model-samples`` (1000 samples a corner) and ``make trim-seeds`` (100 seeds a crossed corner)
   * - The CI time was measured without the stalled run's full length
     - serious
     - the whole run was timed again on the final design, every run to its end: 33.9 minutes and 11,635 s of CPU
       (commit 79d9ff4; 36.7 minutes and 13,127 s on 0d8d48a), over both targets after three recorded attempts (design notes, Benches); open, in
       signoff/pending (ci-time)
     - the whole CI run on a fresh clone; its time stands in the README
   * - "No fewer temperatures than the specification asks" allows three points, while the trimmed error peaks
       between coarse points
     - serious
     - no temperature sweep is coarser than 5 C: the trim bench keeps its 5 C sweeps and the model bench its 1 C
       sweeps
     - benches/trim.py (SWEEP_CELSIUS, which the joined halves of each sweep must give point for point) and
       benches/model.py (SWEEPS)

   * - The datasheet's caveat put the stretch row's miss at slow_cold (4.04 C), a figure of an earlier core
     - minor
     - the caveat gives the sign-off worst and the 100-seed misses at both crossings (4.10 C)
     - the stretch row in CI; doc/trim_seeds.rst
   * - Code -1, every pin high, drew 45.25 uA at tt, each pull-down taking 0.99 uA
     - minor
     - four 100u pull-down segments in series, 0.25 uA a pin
     - supply_current_pins_high and its planted fault in CI, and ``make pin-current``
