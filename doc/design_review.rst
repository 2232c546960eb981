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
a short simulation. The plan was fixed before the circuits were drawn up. A
reading of the first landing found four faults in the benches and the trim
procedure (findings 15 to 18). Findings 19 to 25 were met in the corner,
stability and layout work that followed, and findings 26 to 35 in the model,
the logic, its flow and the noise estimate. No change of architecture was
made in that work, so no further reading of the plan was asked for.

The later work (the buffered output and the chopped amplifier) changes the
architecture, so the second landing and the plan for that work were read in
the same way. One reader read the landed netlists, benches and records and ran
one operating point (findings 36 and 37); a second read the plan by hand
calculation and four short runs of the kit's models (38 to 42). Their lesser
points are findings 43 to 48. The buffer was then designed and landed; the
chopper is not started, so the findings that concern it stay open.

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
     - settle bench, settling row at every corner (finding 14 for the present figures).
   * - 2
     - An offset between A and B reaches VREF with a gain of about 9.5 (16
       through taps of R2). With taps the untrimmed spread could leave the
       ±4% trim range on about one seed in four.
     - high
     - No taps. Input pair of 200 um2 devices and long loads, offset sigma
       about 0.4 mV at the nodes.
     - trim bench, untrimmed_error and trimmed_error rows, 20 seeds at every
       corner. Untrimmed -0.75% to +1.05% over 60 runs, inside the ±4% trim
       range; trimmed error at most 0.324%.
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
     - Unit of w = 5.73 um, with its heads a step of 0.137% after the
       re-centring of finding 19 (l = 1.12 um).
     - trim bench prints the span of codes 0 and 63 (-4.38% and +4.25% at tt);
       tests/test_trim.py checks the code arithmetic.
   * - 5
     - The frozen mirror error counts only the TOP leg. The A and B legs act
       through the loop as well, so frozen sigma is about 8.6 mV at 0.5% per
       leg, and the worst of 10 seeds leaves about 2 mV of ripple at ff_hot.
     - high
     - Legs of 600 um2 (0.25% sigma), ripple budgeted at ff_hot with low
       passives.
     - dem bench (30 seeds, mirror mismatch alone) and rotate bench (ripple
       row, 10 seeds at every corner). Frozen sigma 4.27 mV over 30 seeds at tt, so the mirror term is smaller
       than the review's 8.6 mV. Ripple at most 1.07 mV (ff_hot, seed 7).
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
     - psrr bench, psrr_10k row. Met: 51.7 dB at tt, 49.6 dB at ss_cold,
       49.0 dB at ff_hot.
   * - 9
     - With the PNPs off, A and B both sit at I R2. A seed whose offset has the
       wrong sign drives the current back to zero if the start-up releases
       too early, and the start-up row had no mismatch.
     - high
     - Release on PNP conduction sensed by a replica of branch A with a scaled
       R2; the startup row has 10 seeds at every corner.
     - startup bench, startup row with 10 seeds at every corner.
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
     - CI time of the full run (finding 25).
   * - 12
     - A larger input pair on taps of about 122 kOhm puts a pole near the
       crossover, so offset and phase margin could not both be met.
     - medium
     - Settled by finding 3: the pair sits on A (about 20 kOhm) and B (about
       56 kOhm).
     - stab bench, phase_margin row at every corner (finding 21).
   * - 13
     - ngspice drops the body tc1 of res_xhigh_po (about -2.5e-3/K). The branch
       currents and so VBE move with R1, and a core centred on flat resistors
       reads 75 to 78 ppm/C against 50 ppm/C.
     - high
     - Closed. Every run simulates the kit's resistor with its body tc1 and
       tc2 restored (make models). R2 shortened to 9 units and a 31.5 um
       tail, R3 base re-centred.
     - trim bench, tc_box row at every corner: 9.7, 10.0 and 12.3 ppm/C
       nominal at tt, ss_cold and ff_hot. make tc1: 9.2 ppm/C with the
       coefficient, 72.8 ppm/C with the kit's device as ngspice runs it.
       tests/test_resistor.py checks the correction.
   * - 14
     - The same coefficient makes the ladder 18% slower at -40 C and weaker
       at 105 C, so settling at ss_cold and ripple at ff_hot are understated.
     - high
     - Closed. Ladder rebudgeted with the real resistor: both sections cut
       to 0.8 of their resistance (design note 24).
     - settling row at ss_cold: 187.4 us (295.6 us before the cut). ripple
       row at ff_hot, worst of 10 seeds: 1.07 mV against 2 mV.
   * - 15
     - The trim bench trims at the corner's temperature: a reset restores the
       deck's .temp after ``option temp=27``.
     - high
     - One ngspice process a sample, sources altered in place with no reset,
       temperature set on every point (design note 14).
     - tests/test_runs.py (stand-in deck with its header at 105 C, every
       point, code and sweep checked). trimmed_error row, 20 seeds at every
       corner.
   * - 16
     - No bench checks that all three phases are visited. A sequencer that
       alternates phases 0 and 1 passes every row.
     - high
     - The rotate and psrr benches fail unless exactly one phase is high at
       every point (10 ns allowed at an edge) and each is high for a third of
       the window within 0.01.
     - tests/test_measure.py (two-phase train, overlaps, gaps, stuck
       phases). Every rotate and psrr run.
   * - 17
     - The settle bench cannot fail on a wrong start, since its final value is
       its own last three cycles.
     - medium
     - The bench fails unless the final value lies in the function window, A
       and B are within 5 mV and the start-up pull-down is off. final_v is the
       settle_final row of the project's own configuration.
     - settle bench, settle_final row at every corner.
   * - 18
     - The trim procedure accepts a measurement taken frozen, and trims phase
       0's mirror error (about 4.3 mV sigma) into the part.
     - high
     - The tester record states clock, RST_N and the count of whole rotation
       cycles averaged, and the procedure refuses a record without them.
     - tests/test_trim.py, a case each way (frozen, clock stopped, no
       average, no condition keys).
   * - 19
     - The trim procedure's step constant and the resistor string are set in
       two places, so a re-centred R3 leaves a stale step.
     - medium
     - scripts/gen_rstring.py writes the string and the constant
       (tanrota/rstring.py) from one geometry. The trim bench prints the
       measured step beside the constant. Re-centring raised the step to
       0.150%, so the trim unit was cut to l 1.12 um (design note 16).
     - trim bench: 0.1370% measured against 0.1370% at tt, 0.1366% and
       0.1375% at ss_cold and ff_hot. CI checks that the committed constant
       equals its generator's.
   * - 20
     - A leg left open at a phase change dumps its drain charge on the next
       node, and the rotated mean of three frozen solutions would hide it.
     - medium
     - Measured, not mended: the charge comes from the TOP PMOS turning off,
       and a make-before-break overlap made it six times worse (design note
       19).
     - rotate bench, frozen_gap row (at most 1 mV) with 10 seeds at every
       corner: 0.17 mV at tt, 0.30 mV at ff_hot (seed 6).
   * - 21
     - A loop probe at the output stage's drains leaves the Miller path from X
       to GP closed, so the loop gain has right-half-plane poles and no
       readable margin.
     - medium
     - The probe sits between the whole amplifier output, Miller capacitor
       included, and GP (design note 20). The measurement refuses a phase
       lead of more than 45 degrees below the crossover.
     - tests/test_loopgain.py. stab bench, phase_margin row: 73.7, 83.3 and
       67.9 degrees at tt, ss_cold and ff_hot.
   * - 22
     - The start-up fires three times before it holds at ss_cold, with the
       supply current near 33 uA and TAP near 1.46 V for about 15 us.
     - low
     - Not mended. Two bias pulls tried in copies removed the extra firings
       but settled later (design note 25). The startup row holds on every
       seed and settling keeps 113 us of margin.
     - startup bench, startup row with 10 seeds at every corner.
   * - 23
     - LVS and the rows do not check the placement order of the mirror legs,
       so a row out of common-centroid order would pass.
     - low
     - None in a tool. The orders of the two rows, D 0u 1u 2u 2u 1u 0u D
       and D 0l 1l 2l 2l 1l 0l D, were read in
       scripts/layout/tanrota_mirror.tcl. A slip that puts a device's half on
       another leg is caught by LVS (fault layout_mirror_order).
     - signoff/tanrota_drawn.toml, DRC and LVS of every drawn cell.
   * - 24
     - At the crossing of slow devices, -40 C and 1.98 V the amplifier's
       standing tail current grows 2.5 times, and the phase margin falls to
       41.9 degrees at 266 kHz.
     - high
     - Standing share of the tail halved (design note 26). The case is kept
       as the row phase_margin_high_vdd.
     - stab bench, phase_margin_high_vdd row: 68.6 degrees. make crossings
       (doc/crossings.rst) for the other crossings.
   * - 25
     - The last clean-clone run took about 212 CPU-minutes, too much for a
       2-core machine inside 2 hours.
     - medium
     - One ngspice process a sample for the frozen runs, shorter rotating
       windows, no run longer than its measurement needs.
     - .ci/run records it: 1024 s of wall time and 128.4 CPU-minutes (user
       plus system) on 8 cores. Three later runs of the same work took 145.5,
       159.2 and 172.8 CPU-minutes, under the 180 that a 2-core machine
       allows but with little margin.
   * - 26
     - The error model is built from block benches alone, so a wiring slip
       in the core between blocks (the trim bus reversed at the selector
       tree) leaves the blocks, and the model, unchanged.
     - medium
     - The model bench also solves the core's three frozen phases at code 32
       from the same run, and the agreement row compares the two.
     - model bench, model_agreement row at every corner; planted fault
       core_trim_bus_reversed, 37.4 to 38.7 mV over the corners.
   * - 27
     - The sequencer written as a plain ring counter (Q0 fed from Q2)
       rotates correctly from reset, so every rotating bench passes, but 000
       and 111 hold and 011, 110 and 101 circle among themselves after an
       upset or a start without RST_N.
     - medium
     - Q0 = NOR(Q0, Q1), with the encoding kept through synthesis
       (fsm_encoding none, synth -nofsm).
     - sequencer bench, recovery from all eight states on the RTL and the
       kit-cell netlist; planted fault sequencer_ring_counter, 104 failed
       checks.
   * - 28
     - A state forced and released on the output of a gate-level flip-flop
       (a UDP) is lost, so the recovery from unused states would go untested
       on the netlist.
     - low
     - States are loaded by forcing the D pins over one rising edge, and each
       load is checked against the register.
     - sequencer bench, 8 load checks on each view.
   * - 29
     - The flow's own synthesis could recode or re-reset the state register
       and lose the recovery from unused states in the routed layout.
     - high
     - fsm_encoding none in the RTL. The flow bench checks the roles of the
       three flip-flops in the flow's netlist on every run.
     - flow bench; tests/test_flow.py (a register reset to zero and a broken
       shift both fail).
   * - 30
     - Results left in the flow's work folders from an earlier run would be
       taken as this run's, and a tie cell placed without padding breaks
       npc.2, which neither the router nor the antenna check sees.
     - medium
     - scripts/flow.sh clears its work folders first. No tie cell is placed,
       and the bench fails if one appears.
     - flow bench; tests/test_flow.py.
   * - 31
     - The poly resistor bodies are silent in ``.noise`` (a 640 kOhm unit
       gave 1.75 nV/rtHz against 103 nV/rtHz), so a noise estimate would
       leave out every resistor.
     - high
     - A noisy copy of the corrected resistor for the noise bench (design
       note 29).
     - noise bench, which fails unless a lone ladder unit gives 4kTR within
       10% (0.9995 at every corner).
   * - 32
     - The noise estimate at 10 Hz is 12.8 uV/rtHz at tt (13.8 at ss_cold,
       11.9 at ff_hot) against the 1 uV/rtHz of the stretch row. Base-current
       flicker of the PNP array gives 70 to 83% and the amplifier's input
       pair 16 to 29%.
     - low (stretch)
     - None. Neither source is rotated, chopping the amplifier (later work)
       would leave about 11.3 uV/rtHz, and the PNP part falls only slowly with
       current (design note 30). Listed in signoff/pending.
     - noise bench, noise_10hz row printed unmet at every corner.
   * - 33
     - The frozen runs at 1.62 V and ff, 105 C went into gmin stepping at every
       point, and the settle run went twice the 300 us limit, which together
       held CI near its 180 CPU-minute budget before the model, noise and
       flow benches were added.
     - medium
     - Nodesets written for the bottom of the supply range (design note 31)
       and a fixed settling dwell of four rotation cycles (design note 32).
     - .ci/run records the CPU time: 154.1 CPU-minutes and 1298 s of wall
       time on 8 cores at 28b74b2, with the model, noise, sequencer and flow
       benches and two more faults added, and 163.6 and 170.0 CPU-minutes
       for the same work at 1c81ca0 and b2ef9fb. With the start-up run cut
       to 300 us (design note 32), 151.8 CPU-minutes and 1274 s at 5374ee2.
   * - 34
     - The 5 ns edges on CLK and RST_N exceed the 1.5 ns transition that the
       first buffers of the routed sequencer are characterised for, so
       OpenSTA extrapolates there.
     - low
     - None in the logic. Setup slack is about 7995 ns and hold slack 0.28 ns
       or more with the extrapolated delays. The extrapolation is logged by
       the flow bench and not judged.
     - flow bench logs (sta_slow.log, sta_fast.log).
   * - 35
     - The routed sequencer of the flow is synthesised again by the flow and
       gains clock-tree buffers, while the analog benches simulate the
       project's own synthesis (ip/tanrota_sequencer.spice).
     - low
     - None. The logic is the same. The sequencer bench simulates the
       project's synthesis, and the routed netlist is timed, not simulated.
     - flow bench; sequencer bench.
   * - 36
     - The trim reads a 6.2 MOhm node. VREF's only way out is the ripple
       ladder and the trim tap; at tt, 27 C, frozen phase 0 and code 32 a
       1 GOhm meter pulls it down by 0.62% (4.5 codes), 1 nA of meter bias by
       6.2 mV, and a 1 MOhm tester channel to 0.12 V. The verify step reads
       through the same load, so it confirms the error.
     - high
     - The output buffer tanrota_buffer and its pin VREFB. The trim is read at
       VREFB through a 1 MOhm channel, the tester record names the pin, the
       buffer state and the channel's resistance, and the procedure refuses
       VREF, the buffer off and a channel under 1 MOhm. VREF's output
       resistance is 6.24 MOhm at tt and 27 C.
     - trim bench (trimmed error is the worse of VREF and VREFB, 0.426%
       worst); tests of the procedure (tests/test_trim.py).
   * - 37
     - ``dem.rotating_mv`` is the sigma of the mean of the three frozen DC
       solutions, in which a first-order mirror error cancels by construction,
       so its 0.0035 mV (ratio 0.0008) is residue of second order and does not
       measure the rotation.
     - medium
     - The row stays, since the specification allows the rotated mean to be
       taken from the frozen solutions, and README and datasheet now say what
       the figure is. The transient evidence is the frozen_gap row: over 30
       rotating transients with full mismatch the rotating mean at TAP stays
       within 0.33 mV of the frozen mean, so the rotating error is at most
       about that much against a frozen sigma of 4.27 mV (ratio about
       0.08).
     - dem bench; rotate bench, frozen_gap row.
   * - 38
     - The planned output chopper swaps only the pair's drains, so the PMOS
       load keeps its roles in both chop states and about 2.5 mV sigma of
       offset stays at VREF.
     - high
     - The plan puts the load inside the chop. The chopper is not built yet
       (signoff/pending, chopped_amplifier).
     - none yet.
   * - 39
     - The chopped ripple was budgeted at nominal passives. At ff_hot with low
       passives the ladder gives 18.5 dB at 33 kHz and 24.6 dB at 50 kHz, so a
       seed at twice the sigma reaches about 2.26 mV against 2.0 mV.
     - high
     - A lever chosen in advance for the chopped design (ladder poles down by
       about 1.35, or a smaller raw offset). Not built yet.
     - none yet.
   * - 40
     - An lvt NMOS follower cannot source 100 uA at ss_cold: with its body at
       VSS and its source at 0.9 V it needs 1.58 to 1.63 V of gate.
     - high
     - The follower is a native nfet_03v3_nvt. Its gate spans 0.40 V (ff_hot,
       no load) to 0.95 V (ss_cold, 100 uA), so the input stage is a
       folded cascode whose output reaches both ends (design note 34).
     - buffer_dc bench, buffer_load row (0.075 mV worst, at most 0.9).
   * - 41
     - A one-cycle window holds an odd number of chop states, and six frozen
       states would double the trim, start-up and stability benches.
     - medium
     - 60 us windows and six states when the chopper is built, which waits
       until CI has room. Not built yet.
     - none yet.
   * - 42
     - A mode judged where it has most margin lets a failing mode through, and
       a part trimmed in one mode and run in another carries the difference.
     - medium
     - Chopping will run whenever the part rotates, a single product mode. The
       buffer's state is a key of the tester record (buf_en), which the
       procedure checks.
     - tests of the procedure (tests/test_trim.py).
   * - 43
     - Ten seeds sample only the top decile of the ripple; a Rayleigh fit to
       the worst of ten at ff_hot suggests about 1e-4 of parts above 2 mV.
     - low
     - The error model predicts each part's ripple from its three frozen
       phases through the drawn ladder's response at the corner and prints
       the 99.9th percentile over 50000 parts (stretch row ripple_p999). It
       reads high: each rotate seed ripples 0.63 to 1.13 of the model's
       figure from that seed's own frozen phases, because the core's loop
       does not settle within a phase, and at ff_hot the model's frozen
       spread is 1.67 times the seeds'. The row stays printed as missed.
     - model bench, ripple_p999 row; doc/records/ripple_model.txt and
       ripple_spread.txt (fc85f12 run).
   * - 44
     - The mirror's common centroid assumes that the upper and lower devices
       of each series leg weigh equally.
     - low
     - They do not: a 1 mV gate shift moves the leg current by 0.22%
       through the upper device (in triode) and 0.41% through the lower one.
       The legs now sit in two rows, upper devices and lower devices each on
       a common centroid of their own (design note 37).
     - drawn configuration, LVS and mirror_top_current; every row of the
       e2c4b3b run.
   * - 45
     - A stopped clock, or RST_N tied to a chip reset that stays low, leaves
       the part at its frozen value (4.3 mV sigma) with nothing to flag it.
     - low
     - Stated in the datasheet's limitations; the integrator must run the
       clock and release RST_N.
     - datasheet, section 12.
   * - 46
     - The buffer's loop is open while VREF rises (about 130 us at ss_cold),
       and a follower whose gate is pulled up would drive VREFB towards VDD.
     - low
     - The folded output is pulled down by the pair's second device while
       VREFB stands above VREF, so VREFB follows VREF up from below.
     - settle bench, buffer_powerup row (VREFB never above its final level,
       -0.37 mV at worst, at most 45 mV).
   * - 47
     - Enable switches kick charge into VREF behind the ladder (10 mV per
       30 fC).
     - low
     - Not removed. Turning the buffer on moves the pair's channel charge, so
       VREF rises by 97 mV and is back within 0.1% 125 us later
       (buffer_enable bench, buffer and ladder alone, tt). BUF_EN is specified
       as a static pin, and at power-up with BUF_EN tied high the settling
       rows include the kick.
     - buffer_enable bench; settle bench; datasheet, section 12.
   * - 48
     - 12.2 uA of core plus 3.5 uA of buffer leaves 0.3 uA under the 16 uA
       row, less than a 1 MOhm channel draws.
     - low
     - The supply current is taken with VREFB unloaded, as the part is used
       and trimmed. The buffer draws 2.94 uA at tt.
     - rotate bench, supply_current row (15.45 uA at tt).
   * - 53
     - ss, 105 C, 1.62 V, 20 pF, 100 uA: the follower's drain passes the
       10 kHz tone; VREFB rejects 37.8 dB.
     - high
     - Native drain cascode gated by the follower's gate, shifted up (design
       note 50).
     - psrr bench, hot low-supply rows.

3. Runs
=======

Unless a row says otherwise, the results come from ``.ci/run`` on a clean
clone of main at commit 31a6704 on 2026-12-25, which runs ``signoff run`` on
signoff/tanrota.toml over tt, ss_cold and ff_hot with the seeds that the
limits ask for, and on signoff/tanrota_drawn.toml. Every run simulates the
poly resistor with its body TC restored and the mirror, switches and PNP
array from their extracted layouts. The tc1 figures of finding 13 come from
``make tc1`` and the crossing of finding 24 from ``make crossings``
(doc/crossings.rst), both on the same day. The figures of findings 14 and 19
to 22 that name no corner run come from single-bench runs of ``signoff sim``
on the same day, as design notes 19 to 25 describe. Findings 26 to 35 come
from the clean-clone run at commit 28b74b2 on the same day, which ended
SIGNOFF PASS and gave the earlier rows the same figures, except settling at
ss_cold, now 186.4 us with the shorter run (design note 32). The run at
5374ee2 gave the same figures again but for the start-up row, whose run is
now 300 us long (worst 0.8841 V at ss_cold, seed 7).

The covering figures of findings 36 to 48 come from the clean-clone run at
commit c63d290 on 2026-12-25, which ended SIGNOFF PASS for both
configurations. The buffer changed the mismatch draws of every seed (design
note 35), so the seeded figures of the earlier rows in that run belong to a
new sample; the README gives them. The figures of finding 47 come from
``signoff sim signoff/tanrota.toml buffer_enable`` at each corner at the same
commit, a bench with no row. Findings 38, 39 and 41 concern the chopped
amplifier, which is not built; they have no covering run yet.

Findings 43 and 44 are covered by the clean-clone run at commit e2c4b3b on
2026-12-25, the first with every analog cell drawn and simulated from its
extraction, which ended SIGNOFF PASS for both configurations. The mirror's
weights of finding 44 come from a single operating point of one series leg at
tt, run apart (design note 37).
