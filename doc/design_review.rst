..
   ---------------------------------------------------------------------------
   design_review.rst  review findings of the plan and their coverage
   ---------------------------------------------------------------------------

=======================
Tanrota design review
=======================

1. Scope
========

The plan of the reference was reviewed before design work by readers who had
only the requirements and the plan. They worked concrete cases by hand
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported twelve faults, each
with its failing case. A second reading of the plan found two more cases on
the temperature coefficient of the poly resistors, which were then checked by
a short simulation. The plan was fixed before the circuits were drawn up.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix and
the run that covers it. Figures marked tt come from the run named in section
3 at the typical corner on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, result
   * - 1
     - Two equal RC sections (2 MOhm, 10 pF, then 2 MOhm into 12 pF) load
       each other. 1% settling takes 285 us at tt and about 360 us at ss_cold
       before the core starts, against 300 us.
     - high
     - Tapered ladder: 1 MOhm and 20 pF, then 6.4 MOhm into 1 pF and the
       2 pF load, with a start-up that releases on PNP conduction.
     - settle bench, settling row. Met: 204 us at tt, 251 us at ss_cold, 166 us at ff_hot.
   * - 2
     - An offset between A and B reaches VREF with a gain of about 9.5 (16
       through taps of R2). With taps the untrimmed spread could leave the
       ±4% trim range on about one seed in four.
     - high
     - No taps. Input pair of 200 um2 devices and long loads, offset sigma
       about 0.4 mV at the nodes.
     - trim bench, untrimmed_error and trimmed_error rows, 20 seeds at every
       corner. Untrimmed -1.30% to +0.68% over 60 runs (inside the ±4% trim range with a factor of 3 to spare); trimmed error at most 0.488%.
   * - 3
     - Amplifier inputs on taps of R2 turn a tap ratio mismatch into an offset
       that scales with VBE, so one trim leaves about ±0.8% over temperature
       on a 2.2 sigma seed.
     - high
     - Inputs directly on A and B; R1 and R2 built of one common unit.
     - trimmed_error row. Same run as finding 2.
   * - 4
     - A trim unit of l = 1.1 um gives a 0.120% step, and codes 0 and 63
       reach only -3.84% and +3.72% about code 32.
     - medium
     - Unit of w = 5.73 um and l = 1.234 um, 467 Ohm with its heads, a
       0.1456% step.
     - trim bench prints the span of codes 0 and 63 (-4.66% and +4.51% at tt);
       tests/test_trim.py checks the code arithmetic.
   * - 5
     - The frozen mirror error counts only the TOP leg. The A and B legs act
       through the loop as well, so frozen sigma is about 8.6 mV at 0.5% per
       leg, and the worst of 10 seeds leaves about 2 mV of ripple at ff_hot.
     - high
     - Legs of 600 um2 (0.25% sigma), ripple budgeted at ff_hot with low
       passives.
     - dem bench (30 seeds, mirror mismatch alone) and rotate bench (ripple
       row, 10 seeds at every corner). Frozen sigma 4.65 mV over 30 seeds at tt, so the mirror term is smaller than the review's 8.6 mV; ripple at most 0.93 mV (ff_hot, seed 7).
   * - 6
     - The regular pfet_01v8 threshold (about 1.05 V, 1.17 V at ss and -40 C)
       leaves GP near 0.12 V at 1.62 V, and a PMOS input pair on 0.48 V taps
       keeps 0.03 V across its tail.
     - high
     - Mirror of pfet_01v8_lvt; NMOS input pair on A and B.
     - function row and every row at ss_cold. Run at ss_cold is the corner
       work that follows; the first full run is in section 3.
   * - 7
     - At ss_cold and code 0 the TOP switch's NMOS half is off and a regular
       PMOS half needs more than 1.16 V of VSG, so the leg loses its
       headroom and the switch threshold mismatch sets the output.
     - high
     - lvt switches with wider TOP PMOS halves; the trim tree uses lvt gates
       as well.
     - trimmed_error at ss_cold and the crossing runs of the corner work.
   * - 8
     - The 10 kHz rejection counted only the output leg's drain conductance.
       With GP held to a ground-referred node the tone moves every leg's VSG,
       and 40 dB would need 44 dB of loop gain at 10 kHz.
     - high
     - PMOS output stage from VDD and a PMOS-loaded first stage, so GP follows
       VDD above the crossover.
     - psrr bench, psrr_10k row. Met: 49.9 dB at tt, 47.1 dB at ff_hot.
   * - 9
     - With the PNPs off, A and B both sit at I R2. A seed whose offset has the
       wrong sign drives the current back to zero if the start-up releases
       too early, and the start-up row had no mismatch.
     - high
     - Release on PNP conduction sensed by a replica of branch A with a scaled
       R2; the startup row has 10 seeds at every corner.
     - startup bench, not built yet (listed in signoff/pending). The settle
       bench exercises the start-up at tt.
   * - 10
     - The model left out the TOP leg's drain, 0.29 to 0.45 V above A and B,
       worth 2.6 to 4 mV through the drain conductance against the 2 mV
       agreement limit.
     - medium
     - The model takes the leg's drain conductance from a mirror block bench.
     - model bench, not built yet (listed in signoff/pending).
   * - 11
     - The rotate and psrr decks started from phase 0 need 4.6 filter time
       constants before their windows, about 150 CPU-minutes in all.
     - medium
     - Rotating runs start from the mean of the three frozen phases (.ic), with
       the window after a run-in.
     - CI time of the full run. The whole of .ci/run took 1772 s on 8 cores; the rotate runs start from .ic and take under 3 minutes each at tt.
   * - 12
     - A larger input pair on taps of about 122 kOhm puts a pole near the
       crossover, so offset and phase margin could not both be met.
     - medium
     - Settled by finding 3: the pair sits on A (about 20 kOhm) and B (about
       56 kOhm).
     - phase_margin row, stab bench not built yet (listed). A loop-gain run
       at tt broken at the mirror gates gave 70 degrees at 87 kHz.
   * - 13
     - ngspice drops the body tc1 of res_xhigh_po (about -2.5e-3/K). The branch
       currents and so VBE move with R1, and a design tuned without it
       misses 50 ppm/C in silicon.
     - high
     - None yet. Signoff's simulations use the kit's model as it is, so a
       correction in the project's runs alone would judge another circuit.
     - make tc1. Holds: 75.1 ppm/C with tc1 applied against 16.1 ppm/C without (tt, code 32). Listed as tc1_box_tc in signoff/pending.
   * - 14
     - The same tc1 raises the ladder's resistance by 17% at -40 C and lowers
       it to 0.80 at 105 C, so settling at ss_cold and ripple at ff_hot are
       understated.
     - high
     - None yet, as for finding 13.
     - make tc1. Holds in part: the ladder alone settles in 212 us at -40 C against 185 us, and attenuates 33 kHz by 25.1 dB at 105 C against 27.8 dB. With the present ladder the whole reference settles in 251 us at ss_cold and ripples by at most 0.93 mV, so the margin is 49 us and 1.07 mV before the effect. Listed as tc1_ladder.

3. Runs
=======

Unless a row says otherwise, the results come from ``.ci/run`` on a clean
clone of main on 2026-12-25, which runs ``signoff run signoff/tanrota.toml``
over tt, ss_cold and ff_hot with the seeds that the limits ask for. Findings
13 and 14 come from ``make tc1`` (scripts/tc1_check.py) on the same day. The
loop gain of finding 12 was run by hand at tt and is not yet a sign-off
figure.
