..
   ---------------------------------------------------------------------------
   design_notes.rst  design failures, their causes and fixes
   ---------------------------------------------------------------------------

=====================
Tanrota design notes
=====================

Each note records a failure seen in simulation while the first cut was built
at the typical corner, its cause and the fix that went into the circuit or the
bench. The runs were made with ``signoff sim`` or with the command benches on
the kit's typical models at 27 C and 1.8 V, unless a note says otherwise.

1. Output sink latch in the amplifier
=====================================

The first amplifier took its bias from the mirror gate GP, with the output sink
(``xm6``) three times the bias device and a weaker output PMOS. A DC sweep from
-40 C found a second stable state with GP near 0.15 V and VREF at 1.68 V. With
GP low the bias current rises, the sink pulls GP lower still, and the output
PMOS could not outrun the sink. The fix first moved the bias to a resistor and
later (note 3) back to GP through a filter, with the output PMOS sized to carry
exactly the sink current at the load's current density.

2. Supply tone through a resistor bias
======================================

With the amplifier biased from a resistor to VDD, an AC run in frozen phase 0
gave -34 dB from VDD to VREF at 10 kHz, short of the 40 dB that the
specification asks for. The bias current moves by about 0.85% per 10 mV of
supply, and the sink injects that change straight into GP. Replacing the
resistor with an ideal current source gave -57 dB, which located the path. The
bias now follows the core current, taken from GP, so it carries no supply tone.

3. Phase margin lost to the bias path
=====================================

Taking the bias straight from GP closed a second loop through the output sink
that is positive feedback. The loop gain broken at the mirror gates showed a
crossover of 140 kHz with about 14 degrees of margin. The bias PMOS gate now
sees GP through 4 MOhm with 4.9 pF to VDD, a pole near 8 kHz, which brought
the margin to 80 degrees at 87 kHz. Above that pole the bias gate follows VDD,
which also keeps the supply tone off the bias.

4. Output pole on the mirror gates
==================================

The output stage first ran at 0.74 uA in strong inversion. The mirror gates
load GP with about 15 pF, which put the output pole near 35 kHz and left the
loop with almost no phase margin. The output stage now carries about 1.4 uA,
and a 200 kOhm resistor in series with the Miller capacitor places a
left-half-plane zero below the output pole.

5. Start-up replica without R2
==============================

The first start-up sensed a small leg into a bare PNP. Even with almost no
current the PNP sits near 0.5 V, so the sense inverter released the pull-down
with the core still off. The replica now has a scaled R2 (12.5 x R2) across its
PNP, as branch A does, so that the sense node stays at I R2 until the PNP
conducts.

6. Relaxation between start-up and loop
=======================================

A supply ramp with the clock running showed GP swinging by 0.4 V with a period
of about 1.2 us for more than 50 us. The Miller capacitor carried the start-up
kick on GP into X and turned the output PMOS on, so each release drove the
current back down and fired the start-up again. The start-up now holds X at
VDD while its pull-down is on, its pull-down is weaker, and a 1 pF capacitor on
its control node delays it by about 5 us so that a short dip of a running loop
does not fire it. A small standing tail current, which needs no core current,
keeps the input stage alive during start-up. It feeds the tail alone, because
a supply-dependent current in the sink would bring back the failure of note 2.

7. Simulator tolerances for the sequencer
=========================================

With ngspice's default tolerances the sequencer lost or doubled edges, so the
rotate bench saw phases 0 and 1 alternate and never phase 2. The kit's
standard cells carry no junction areas and their latch nodes hold little
charge. Every deck of the project now sets ``reltol=1e-4`` and
``chgtol=1e-16`` with gear integration. The same setting removed a false
solution in which a trim unit of the resistor string held more than 10 V and
its voltage coefficient made it negative, and the point-to-point ringing of
the trapezoidal rule on GP.

8. Operating point of a power-up run
====================================

A transient that first solved the operating point with VDD at 0 V landed on a
false solution of the poly resistors (VREF at -0.62 V). The settling bench
therefore starts from zero with ``uic``, as a real power-up does.

9. HSPICE compatibility mode in the command benches
===================================================

Under signoff, ngspice reads a start-up file that sets HSPICE compatibility
mode. With it the DC temperature sweeps of the core ran about ten times slower
and several landed on false solutions of the poly resistors, while the same
decks without it gave the right answer. The command benches now write their
own start-up file (``benches/benchlib/spice.py``) with one thread and without that mode.

10. False DC solutions with mismatch
====================================

In the first full run most mismatch samples of the trim bench stopped on a DC
point with A near -0.8 V, or with both PNPs off and A equal to B through R2
alone (A at 0.66 V at -40 C instead of 0.80 V). Newton iterates overflowed the
resistor's voltage coefficient, or the sweep started cold near the state in
which both PNPs are off. The frozen decks now carry node guesses on the
conducting side of the operating point, every sweep starts at the grid point
nearest 27 C and runs up and down from there, and every point is checked (A and
B within 5 mV, A between 0.2 and 1.0 V, VREF between 0.6 and 1.2 V). A phase
with a bad point is swept once more in steps five times finer and fails if a
point is still bad.

11. Mismatch draws of frozen and rotating runs
==============================================

The rotate bench starts from the mean of three frozen-phase DC solutions. With
mismatch, sample 6 at tt drifted from 903.5 mV to 898.2 mV during the window
and read as 2.6 mV of ripple. ngspice draws the mismatch of each device in the
order in which instances are expanded, and the frozen deck (core alone) and the
rotating deck (sequencer first) drew different devices for the same seed. The
core now comes first in ``tanrota``, and the frozen decks place a copy of the
sequencer, held in reset, after the core. The frozen phase 0 and the rotating
deck held in reset then agree within 0.06 mV on that sample.

12. Start-up sense at ss and 105 C
==================================

At ss, 1.98 V and 105 C the replica node sits at 0.47 V and the regular-VT
sense transistor no longer held the pull-down off. The start-up then pulled on
GP and held X high, and A and B parted by 13 mV. The sense transistor is now an
nfet_01v8_lvt, which keeps the pull-down off at that point (A and B within
0.5 mV in a single operating point of that seed).

13. Settling at ss_cold
=======================

The first full run gave 313 us of settling at ss_cold against 300 us. The core
only started after about 85 us, and the ladder took the rest. The start-up
pull-down was made stronger again (W 1, L 1), which is safe now that X is held
while it acts, and the ladder resistors were cut to 1 MOhm and 6.4 MOhm. The
settling is now 251 us at ss_cold, and the worst ripple over 30 seeds rose to
0.93 mV at ff_hot against 2 mV.

14. Trim bench at the corner's temperature
==========================================

The trim bench set ``option temp=27`` and then reset the deck for each code.
A reset reloads the deck and restores the header's temperature, so at
ss_cold and ff_hot every tester record, code and verify step was taken at
-40 C or 105 C. A three-line diode deck shows it (0.679 V with ``.temp -40``,
0.536 V after ``option temp=27``, 0.679 V again after a reset). The frozen
runs now keep one ngspice process a sample in pipe mode, change phase, code
and supply by altering the bench sources in place (no reset), and set the
temperature on every point. tests/test_runs.py runs a stand-in deck whose
header sets 105 C and checks every point, code and sweep against the
temperature asked.

15. Box TC with the resistor's real temperature coefficient
===========================================================

With the body tc1 and tc2 of res_xhigh_po restored (``make models``) the core
centred on flat resistors read 78.1 ppm/C at tt, against 50 ppm/C. The PTAT
current VT ln 8 / R1 now falls with the resistance at -40 C and rises at
105 C, and VEB follows the current. R2a and R2b were shortened from 10 units
to 9 units and a 31.5 um tail, which gives 10.2, 11.2 and 12.0 ppm/C at tt,
ss_cold and ff_hot after trim (trim runs of 2026-12-25, nominal). Tails of
27, 30.5, 33 and 35.5 um gave 16.7, 10.6, 12.8 and 17.5 ppm/C at tt.

16. Trim step above 0.15% after re-centring
===========================================

Shortening R2 raises the branch current, so the R3 base had to fall by 3% to
keep VREF at code 32. With the old trim unit (l 1.234 um, 467 Ohm) the step
would then have been 0.150%, at the limit of 0.15%. The unit is now l 1.12 um
(427 Ohm), a step of 0.137%, and codes 0 and 63 reach -4.38% and +4.25% about
code 32 at tt. The step constant of the trim procedure is written by
scripts/gen_rstring.py from the same geometry (tanrota/rstring.py), and the
trim bench prints the measured step beside it.

17. False DC states when a sweep starts from another state
==========================================================

In the single-process frozen runs, a DC sweep solved after the last point of
another phase or supply landed on false states of the poly resistors (A at
-0.76 V at ff_hot, 1.62 V and 18 C, and B at -1.29 V on one seed at 27 C). A
reset did not help where the point itself was hard to solve from the node
guesses. Every sweep now starts from a checked operating point at 27 C of
the same phase, code and supply, taken after a reset if the first try fails,
and runs up and down in even steps from there.

18. Corrected resistor in the simulated cells
=============================================

signoff checks that every subcircuit a schematic names is defined in the
cells it lists, and it does not count the models of ``[spice] include``, so a
schematic naming the corrected resistor was refused. The four cells that hold
res_xhigh_po (string, amplifier, start-up, filter) are therefore given to
signoff as netlists (``netlist`` in their ``[[cell]]`` entries), written by
``make models`` into build/sim. ip/ keeps the kit's device name.

19. Charge at the phase changes
===============================

At every phase change the NMOS halves of the switch matrix break before they
make (88 ps at tt, 230 to 260 ps at ss_cold, 70 to 100 ps at ff_hot) and the
PMOS halves mostly make first. The drain leaving TOP rises above TOP by
48 mV at tt, 20 to 26 mV at ss_cold and up to 87 mV at ff_hot on one seed.
The leg's own current can add at most about 15 mV in the break, so most of
the rise is the charge of the 4 um TOP PMOS turning off. When a drain at A's
level joins TOP, TOP dips by 66 mV (tt) to 125 mV (ff_hot) and the trim
selector's output by 9 to 14 mV, recovering in 1 to 2 us. That shared drain
charge sets the frozen gap (0.15 mV at tt, 0.28 mV at ff_hot on the worst of
three seeds, extracted cells). A trial with a 0.3 ns overlap of the phase
lines shorted TOP to A or B through a leg and raised the frozen gap at
ff_hot from 0.15 mV to 0.93 mV and the ripple from 0.026 mV to 0.139 mV, so
the sequencer stays break-before-make and the switch is unchanged.

20. Loop probe and the Miller capacitor
=======================================

The first stab bench broke the loop at the drains of the output stage with
the Miller capacitor left on GP. The path X, Cc, GP, mirror, B, first stage
and back to X then stays closed. It is positive feedback, so the measured
loop gain had right-half-plane poles and its phase sat near +90 degrees from
about 100 Hz. The probe now sits between the whole amplifier output (drains
of xm5 and xm6 and the capacitor's output plate) and GP, with the bias
filter, the mirror gates and the start-up on the GP side. tt reads 70.9
degrees at 87.6 kHz, in line with a current step into GP that settled with
no ringing. benches/benchlib/loopgain.py refuses a loop whose phase leads by more
than 45 degrees below the crossover.

21. Node guesses in a power-up run
==================================

In a ``uic`` transient ngspice takes every ``.nodeset`` as the starting value
of its node, so the first start-up runs began with VREF at 0.9 V and the
core half running. The startup bench strips the guesses from the frozen deck
and ramps the supply, phase and code sources together from 0.

22. False transient step of the poly resistors
==============================================

During a collapse of the start-up at ss_cold, one time step jumped to about
0.5 A of supply current with A at -0.83 V, and ngspice reported no error. The
jump reproduced with that phase alone and the same mismatch sample, and was
gone with a maximum step four times finer. The startup bench flags a phase
with more than 1 mA of supply current or a node below -0.1 V, runs it again
alone with the finer step, and fails if it jumps again.

23. Drawing with the kit's generators
=====================================

Magic flagged via1 enclosure errors on the 0.23 um contact strips of the
generated devices (128 in the mirror and 144 in the switch), because the
0.26 um via is wider than the strip. Every via1 now has its own metal1 and
metal2 pads. The VDD bus of the mirror ended on its tap-ring vias (metal2
end rule in both decks) and now runs 0.4 um past them. Magic exits 0 after a
script error and only warns about a missing cell, so a broken script could
leave a partial layout. The script now draws under ``catch`` with ``exit 1``
and checks every placed cell. Buses are drawn over the vias that land on
them, so that a slip in the placement order shows up in LVS rather than
crashing the script.

24. Settling at ss_cold with the real resistor
==============================================

With the body TC of res_xhigh_po restored and the drawn cells extracted, the
settle bench gave 295.6 us at ss_cold against 300 us, a margin of 4.4 us. The
ladder alone is 18% slower at -40 C, and the core releases its start-up only
63 us after the ramp starts there. Both ladder sections were cut to 0.8 of
their resistance (0.8 MOhm and 5.1 MOhm, capacitors unchanged). ss_cold then
settles in 226.8 us, the worst of 10 seeds at ff_hot ripples by 1.14 mV
against 2 mV (0.82 mV before), and the 10 kHz rejection at ff_hot falls from
46.8 dB to 45.4 dB (settle, rotate and psrr runs of 2026-12-25). With the
amplifier's standing tail halved as well (note 26), the clean-clone run gives
187.4 us at ss_cold, 1.07 mV of ripple on the worst seed at ff_hot and
49.0 dB of rejection at ff_hot.

25. Start-up relaxation
=======================

The start-up fires, collapses and fires again before it holds (three firings
at ss_cold, about 40 us at tt), with the supply current peaking near 33 uA
and TAP near 1.46 V for about 15 us. After the kick the amplifier's bias gate
GB lags GP by about 0.7 V behind the bias filter, NB sits near 0.04 V, and the
amplifier has no tail or sink current until GB catches up. Pulling GB towards
GP from the start-up was tried in copies of the cells. A PMOS switch stops a
threshold above GP and leaves GB to relax through the filter, with 1 to 3 mV
of error between A and B for 50 to 100 us. A transmission gate copies the
overdriven GP at release and drifts the other way. Both removed the extra
firings but settled 4 to 11 us later at ss_cold with the first ladder,
because the overshoot of the relaxation precharges the ladder. The
relaxation is left in place. Every seed of every corner still starts and
reaches the startup window, and settling keeps 113 us of margin in the
clean-clone run, which covers the 11 us that a clean start would cost.

26. Phase margin at slow devices, -40 C and 1.98 V
==================================================

The crossing runs (``make crossings``) found 41.9 degrees of phase margin at
ss, -40 C and 1.98 V with high passives, against 70 degrees at ss_cold
(1.62 V). The standing tail current of the amplifier comes from a chain of
regular PMOS devices across the supply, and at ss and -40 C it rose from
0.21 uA at 1.62 V to 0.51 uA at 1.98 V, which raised the input pair's gm by
44% and the crossover from 170 kHz to 266 kHz. The standing share of the tail
(xmts) is now one unit instead of two. The margin there is 68.6 degrees at
177 kHz, and tt, ss_cold and ff_hot read 73.7, 83.3 and 67.9 degrees. The
case is kept as the row phase_margin_high_vdd of the project's own
configuration. Half a unit gave more margin still, but its start-up run at
ss_cold stopped with a time step too small, so it was not taken.

27. False DC states that a reset does not clear
===============================================

The first clean-clone run lost two trim seeds at ff_hot (samples 3 and 9):
the point at 1.62 V and 27 C landed on a false state (B at -1.30 V, or VREF at
-0.60 V with A and B right) both from the previous state and after a reset,
since ngspice solves an operating point from the same start every time. A
smaller gmin leads Newton another way: 1e-13 or 1e-14 found the running
state on both seeds and moves VREF by under 0.002 mV against the default
1e-12. A failed point is now retried after a reset at the default gmin, then
at 1e-13, 1e-14 and 1e-15, and the sweep that follows uses the gmin that
served. All ten seeds at ff_hot then trim (worst error 0.288%).

28. Model block benches in one deck
===================================

The first model bench held the PNP pair, the resistor string, the mirror
legs and the amplifier in one deck. Every DC sweep then solved all four
blocks, 136 poly resistors among them, at each point, and one corner took
3 minutes 46 seconds of CPU time. Each block now has its own ngspice process,
so a sweep solves its own block alone, and the VEB and GP sweeps step 5 mV.
The inner solve of the PNP array went from bisection to Newton steps in log
current. A corner now takes about 40 seconds, and the agreement at tt moved
from 0.064 to 0.066 mV.

29. Silent resistor bodies in .noise
====================================

A lone 640 kOhm ladder unit gave 1.75 nV/rtHz in ``.noise``, which is the
noise of its two heads alone, against 103 nV/rtHz for 4kTR. ngspice turns the
body, whose value is an expression of its own voltage, into a behavioural
source, and such a source makes no noise. ``make models`` now also writes a
copy of the corrected resistor (``tanrota_res_xhigh_po_noise``) that adds a
linear twin of the body, shorted by a zero-volt source, whose noise current a
current-controlled source copies across the body. The twin carries no DC
current, so DC and TC are those of the corrected copy to 11 digits. Only the
noise bench names it, because the two extra unknowns a resistor cost about 5%
more CPU time in the rotating transients. The bench fails unless a lone unit
gives 4kTR within 10% (0.9995 at every corner).

30. Output noise at 10 Hz
=========================

The noise estimate at 10 Hz is 12.8 uV/rtHz at tt, 13.8 at ss_cold and 11.9 at
ff_hot, against the 1 uV/rtHz of the stretch row. Flicker noise makes 99.5% of
it. The base current of the PNP array gives 70 to 83% (Q1 alone 52% at tt) and
the amplifier's input pair 16 to 29%. Both sit in front of the gain of about
9.5 that an offset between A and B sees, and neither is rotated. Chopping the
amplifier would leave about 11.3 uV/rtHz, and the PNP part falls only slowly
with branch current or more parallel devices. Three attempts were run at tt
with ``signoff sim ... noise --corner tt`` on copies of the tree at commit
28b74b2, against 12.79 uV/rtHz for the tree itself:

- The amplifier's input pair at four times its area (W 40 / L 20): 11.75 uV/rtHz.
- The PNP array doubled to 2 and 16 devices (schematic): 11.94 uV/rtHz, with
  VREF 13.5 mV lower until R3 is set again.
- Twice the core current, with every resistor of the string at half its
  value: 10.49 uV/rtHz, with a supply current of 24.2 uA (rotate bench on
  the same copy), beyond the 16 uA row.

None comes within a factor of ten of the row, and the three together would
not either, so none was taken. The row stays printed as unmet, with the best
figure of the present design (11.9 uV/rtHz at ff_hot, 12.8 at tt), and is
listed in signoff/pending.

31. Gmin stepping at the bottom of the supply range
===================================================

At ff_hot a trim seed took about 80 seconds against 30 at tt. Every operating
point and every temperature sweep at 1.62 V went into gmin stepping, with
3,800 Newton iterations against 170 at 1.8 V. The nodesets of the mirror gate
and the amplifier were written relative to the deck's supply, which is the
corner's 1.98 V, so at 1.62 V they put GP only 0.54 V below VDD, on the side
where the mirror is nearly off. The nodesets are now written for 1.62 V, which
keeps GP on the conducting side at every supply. Points at 1.62 V now take
0.5 seconds at ff_hot, and the trim figures of the nominal run and four seeds
came out equal to the last clean-clone run within 0.0003%. A point solved
with the old and the new nodesets differed by 0.07 mV at VREF, with GP 14 uV
apart. That is inside the DC tolerance on GP (reltol 1e-4 of 0.83 V), so both
are the same state to ngspice, and continuation in the supply from 1.8 V
lands within it too.

32. Settling run length
=======================

The settling measurement asked for as long again in the band after the
settling time, so the settle run went to 615 us to judge any figure up to the
300 us limit, which cost about 27 CPU-minutes over the three corners. It now
asks for a dwell of four rotation cycles (120 us) in the band, which holds the
three cycles that the final value is taken over, and the run stops at 435 us.
Settling at ss_cold read 186.4 us against 187.4 us before, because the final
value comes from a window that ends earlier.

Two later clean-clone runs of the same work took 163.6 and 170.0
CPU-minutes, so the start-up run was shortened too. Its three phases ran
400 us each. Over every seed and phase of the run at b2ef9fb, 300 us from
the start of the ramp left at most 0.78 mV between VREF and TAP (the bench
fails above 5 mV) and 0.82 mV of drift to 400 us, so the run now stops at
300 us. At ss_cold the worst seed reads 0.8841 V against 0.8843 V before.

33. Sequencer testbench and the netlist that signoff supplies
=============================================================

signoff refused the first sequencer bench, because it never read
``$SIGNOFF_NETLIST``, so its figures could not be tied to the circuit. The
bench now converts its own synthesis to SPICE as ``make netlists`` does and
fails unless the cell instances equal the ``tanrota_sequencer`` subcircuit
that signoff supplies. The planted logic fault therefore rebuilds the
netlists in its copy (``build = "make netlists"``). Icarus 12 in /usr/bin and
13 on the PATH once made vvp exit with an empty log, so the bench runs the
vvp that lies beside the iverilog it found.

34. Output buffer: the first three input stages
===============================================

The buffer's follower is a native nfet_03v3_nvt (review finding 40), whose
gate sits below its source: from the buffer_dc bench on the buffer alone,
0.64 V at tt, 0.81 V at ss_cold and 0.42 V at ff_hot for 0.9 V out at no
load, and about 0.15 V more at 100 uA. Three input stages failed on that
range before the one drawn.

- An NMOS pair with a PMOS mirror (five transistors). At ff_hot the gate
  (0.47 V) fell to the pair's common source (0.44 V), the output device of
  the pair went into triode and the offset reached 49 mV; at tt the two sides
  of the mirror stood 0.29 V apart, for 1.6 mV of systematic offset.
- A PMOS pair with an NMOS mirror. Its range fits, but the offset was still
  1.1 mV at ff_hot, and at ss_cold and 1.62 V the pair's common source sat
  at 1.59 V: the tail current source had 0.11 V, went into triode and passed
  the supply to the pair's sources, whose gate capacitance put 29 mV/V of a
  10 kHz supply tone on VREF behind the 6 MOhm ladder (28.6 dB at VREFB,
  and VREF's own rejection row would have failed with it).
- The fix: a folded cascode with an NMOS pair. The pair's source is fed from
  VSS, its drains are held by NMOS cascodes whose gate is a diode stacked on
  the tail (so the pair keeps about 0.2 V at every corner), and the output is
  a cascoded NMOS mirror that reaches down to the follower's 0.42 V. The
  systematic offset fell to 0.04 mV or less and the load change to 0.16 mV.
  A first bias that stacked the cascode gate on the NB diode starved the NB
  mirror at ss_cold (0.08 V left to its source), so NB carried 0.12 V/V of
  the supply and the rejection stayed at 33 dB; the stacked diode now stands
  on the tail node, fed by a current of its own.

The buffer's two short benches were also run at the crossings that the
corners leave out (``signoff sim`` with ``--at vdd``, with the cells of
c63d290): ff at 105 C and 1.62 V gave at least 61.7 degrees of phase margin,
0.072 mV of systematic offset and 0.090 mV of load change, and ss at -40 C and
1.98 V at least 72.0 degrees, -0.028 mV and 0.048 mV. The buffer alone
rejected a 10 kHz supply tone by 40.2 dB at 100 uA there (ff, 1.62 V), its
lowest figure.

The supply switch of the follower's drain was first one W 10 device. At
100 uA its drop followed VDD (1.39 V/V at the drain), and the rejection at
full load was 40 dB; four in parallel give 44 dB.

35. Output buffer: seeds and convergence
========================================

Adding the buffer to the core changed the mismatch draws of the other
devices for a given seed: at tt, seed 1, VREF moved by 3.1 mV with the
buffer's instance present and by 0.06 mV without mismatch. The seeded
figures since then are a different sample from those before; the frozen and
rotating top levels still expand the core alike, so a sample holds the same
devices in both.

Without starting guesses for its nodes, the buffer sent many operating
points of the trim bench into gmin stepping (48 in one seeded run at tt,
none before). Guesses at the buffer's typical levels cured tt, but every
frozen point of ss_cold still went through gmin stepping (4 a run in the
rotate bench). The core's nodesets now hold the buffer's levels at ss and
-40 C, with which the same points at tt, ss_cold and ff_hot solve directly.

36. CI time
===========

A clean-clone ``.ci/run`` of the last commit before the buffer took 1143 s
and 138.5 CPU-minutes on the developers' 8-core machine, nearly all of it in
the benches: rotate 41.8, trim 28.2, startup 26.4, settle 19.2 and psrr 17.0
CPU-minutes (wall time of each run, eight runs at a time). The buffer made
every simulation of the core slower: the trim bench at tt took 31.4
CPU-seconds with it, against 25.1 s of wall time in that run without it.
These changes took the cost down:

- The frozen benches (trim, startup, dem, stab, model, noise) leave out the
  sequencer, which is held in reset there and drives nothing, and whose cells
  took about half the time of an operating point. The mismatch draws depend
  on every instance of the netlist (without the sequencer, VREF of tt, seed 1
  moved by 0.31 mV), so the rotate bench keeps it in the frozen runs that it
  compares with its own rotating run. Seed N of a frozen bench is therefore
  a different sample from seed N of the rotating benches. The trim bench at
  tt went from 31.4 to 12.9 CPU-seconds with the same figures.
- The rotating window opens at the first PH0 edge after 20 us (25 us) in
  place of 50 us (55 us), and the run stops 1 us after the window in place of
  10 us, in the rotate and psrr benches. Over the ten ff_hot seeds, the ripple
  read in the first window lay within 0.10 mV of the one read at 85 us (within
  0.02 mV from 55 us), and the rotating mean within 0.12 mV.
- The psrr bench takes each trace less itself one rotation cycle earlier,
  which removes the rotation's ripple exactly and scales the tone alike at
  VDD and at the output, and reads the tone over one of its periods in place
  of three (the least common window of tone and rotation). The start of the
  tone then still decays in the window, so the figure reads low: at ss_cold by
  0.9 dB (VREF) and 0.2 dB (VREFB) against a plain 300 us window from 205 us,
  at tt by 1.5 and 0.8 dB against one from 25 us. Two tone periods read 0.5
  and 0.1 dB low at ss_cold. The run is 156 us in place of 360 us.
- The settle run stops once VREF and VREFB have stayed within 0.9% of the
  mean of the frozen phases for the dwell, and settling is judged against that
  mean. The dwell after the settling time is now three cycles (90 us), and the
  final value of the settle_final row is taken over the last two cycles. At
  tt, settling read 172.3 us in a run that stopped at about 290 us, where
  VREF was still 1.5 mV below its level at 435 us.
- The startup runs stop once the figure is decided: the start-up released,
  A and B within 5 mV, and VREF within 2 mV of TAP (the bench fails a run that
  ends more than 5 mV apart). With 1 mV the runs at tt stopped near 240 us,
  and at ss_cold the ladder was still 1.2 to 2.5 mV behind TAP at 300 us.
  Each phase now runs in an ngspice process of its own: with the three
  phases in one process, the run after one that its stop condition had ended
  once came back without data (ss_cold, seed 6, in the third CI run with the
  buffer), and the bench failed.
- The trim bench takes the trim range and the tester channel's drop at the
  nominal run of each corner alone, since they do not depend on the seed.

The clean-clone run at c63d290 took 691 s and 81.3 CPU-minutes, 0.59 of the
run before the buffer, on the same machine the same day.

The rotating runs once let the time step grow to 0.5 us between clock
edges. In the first CI run with the buffer, ff_hot seed 2 then turned its set
flip-flop (state_0) over on the falling clock edge of every cycle, so the
rotation ran with a 20 us period and the rotate bench failed its phase check.
The same deck with 0.2 us, 0.1 us or 20 ns steps kept the flip-flop still,
and 400 seeds of a lone dfstp_1 at ff_hot never did it, so it was a wrong
integration of the cell and not a fault of the logic. The rotating runs now
take at most 0.1 us, which cost the same CPU time on that deck (57.1 against
57.4 s for 56 us).

A settle run at tt once jumped to a false solution of the poly resistors at
5 us into the ramp (B at 1.74 V with VDD at 0.9 V) and failed; the same deck
without the stop condition's monitors ran clean, so the jump depends on the
step sequence. The settle bench now stops a run whose B node passes the
supply and runs it again with a four times finer step, as the startup bench
does.

37. Mirror rows and the weight of a series leg
==============================================

Each mirror leg is two W 25 / L 12 devices in series on one gate. The row
D 0u 1u 2u 2l 1l 0l D gave every leg the same centroid only if the upper
and lower devices weigh equally in the leg current. A 1 mV shift of the
gate at tt, 2.6 uA and the drain at 0.7 V moved the current by -0.216%
through the upper device and by -0.406% through the lower one: the upper
device sits in triode with 84 mV across it and the lower one is the
saturated device. A linear gradient along the row therefore left a leg
mismatch in proportion to the difference of the two weights.

Each device is now two W 12.5 halves in parallel, and the legs sit in two
rows, the upper devices as D 0u 1u 2u 2u 1u 0u D and the lower devices as
D 0l 1l 2l 2l 1l 0l D. The upper devices and the lower devices then each
share one centroid, whatever their weights. The gate area of a leg is
unchanged, and the cell grew from 3259 to 3568 um2. The two halves of a
device draw their mismatch apart, so the seeded figures after this change
belong to a new sample. The planted layout fault of the mirror now names
leg 1 where leg 0's second upper half belongs, which LVS refuses.

38. Resistor units in the drawn amplifier and start-up
======================================================

The bias resistor of the amplifier is four units of w 0.69 um and l 317 um
(4 x 1 MOhm), and the replica resistor of the start-up is five units of
l 346 um (5 x 1.09 MOhm). The kit's xhigh_po generator draws no snake, so
every unit is one straight stripe. The units of each resistor stand side by
side in one generated array with its own guard ring, and are linked in series
at alternate ends. The bias resistor runs from GP to GB, both on bottom heads,
and the replica from SNS at the bottom to VSS at the top, where the last head
is tied to the ring. The zero resistor xrz is one 63.4 um unit in a ring of
its own, left of the bias resistor and level with its bottom heads. The
schematics list the same units, so LVS matches device for device.

The first drawing cut both resistors into short units in one array each (20
units of 63.4 um for the bias resistor beside the zero resistor, and 25 units
of 69.2 um for the replica) to keep the cells low. Every unit is simulated as
the corrected copy of the kit's subcircuit with its behavioural body (note
18), so the cost of the transients grows with the number of instances, as with
the string in note 47. The two cells now hold 10 resistors in place of 46.
The CPU time and the figures at tt (``--samples 0``, both cells extracted) are
given in the table below. Both columns were run on the same machine on the
same day.

==============================  ==============  ==============
Bench and figure                Short units     Long units
==============================  ==============  ==============
rotate, CPU time                51.5 s          45.6 s
rotate, VREF                    0.89957 V       0.89957 V
rotate, ripple at VREF          0.0816 mV       0.0816 mV
startup, CPU time               37.6 s          27.8 s
startup, VREF                   0.89758 V       0.89762 V
startup, release                33.27 us        33.03 us
stab, CPU time                  13.1 s          11.2 s
stab, phase margin              71.09 deg       71.06 deg
==============================  ==============  ==============

The long units take 12% off the CPU time of the rotate bench and 26% off
that of the startup bench. No figure moved by more than 0.04 mV or 0.24 us.
The stab times are those of the run at 1.8 V.

The long stripes make both cells tall. The amplifier grew from 120 by 169 um
(20,218 um2) to 126 by 333 um (41,889 um2), and the start-up from 97 by 76 um
(7,392 um2) to 74 by 353 um (26,028 um2). The two cells are meant to be placed
in a column at the top level, where the height costs less than the width.

39. Loop probe on the extracted amplifier
=========================================

Magic renumbers the devices of an extraction, so the stab bench no longer
found the output stage by the names xm5 and xm6 and stopped. It now finds
the two devices by type and gate (the PMOS driven by X and the NMOS driven
by NB, each with a drain on GP), which serves the schematic and the
extraction alike. The phase margin at tt moved from 69.96 to 71.47 degrees
with the drawn amplifier and start-up.

40. Planted Miller fault on a drawn amplifier
=============================================

A slip in the layout alone (the Miller capacitor's plates on X) makes
``signoff extract`` refuse the cell, so ``make models`` stops before any
simulation. The planted fault therefore moves the capacitor's via onto the
X trunk in the layout script and makes the same change in the schematic,
so that the extraction matches and the stab bench sees the lost zero.

41. Drawing the ripple filter
=============================

The kit's MIM generator refuses units over 30 um, and the filter's 2 pF
units are 31.6 um square (the buffer's are 35 um). The generator draws them
when its own ``wmax`` and ``lmax`` are raised, and both decks pass them, so
the sizes in ip/ stand.

The extraction carries more capacitance on MID and OUT than the 20 fF
estimates that it replaced: 1.69 pF on MID and 138 fF on OUT. Of MID's,
0.95 pF is Magic counting each top plate's metal4 over the metal3 bottom
plate as wiring (87 fF a 2 pF unit, 4.4%, the same on a lone unit),
with the capm plate between them, which the cap_mim_m3_1 model may already
hold. That was not settled, and the simulations keep it. It slows the ladder
by about 5%, pessimistic for settling, and adds about 0.4 dB of attenuation
at 33 kHz, optimistic for ripple. The rest is real: 0.74 pF from the metal5
VSS plane over the top plates, and on OUT the shielded metal2 run of about
200 um beside the
resistors. The plane stays, because at the extracted 0.075 fF/um2 a minimum
metal5 line crossing one top plate would couple about 4 fF, over twice
what the ripple margin allows. At 27 C the ladder attenuates 33.3 kHz by
16.2 dB at tt against 14.9 dB from its schematic. Settling at tt moved from
177.5 to 189.1 us with the filter alone extracted (190.5 us with the buffer
too), and at ss_cold from 239.5 to 259.0 us, which still leaves 41 us
against the 300 us limit.

The first drawing failed DRC where via2 sat on a via1 pad. The via1 pad's
metal2 is 0.26 um tall, short of via2's enclosure in one direction, and the
metal3 pad of a lone via stack was under the minimum area. Every via2 now
has a square 0.4 um metal2 pad, and a stack through the metal3 plane a
0.6 um metal3 pad in a 1.6 um hole.

42. Drawing the output buffer
=============================

The input pair is drawn as four units of two fingers (W 7.5, L 6) in the
order D A B B A D, with dummies whose every terminal is on VSS. The
follower and its supply switch are four fingers of W 10, which keeps the
rows about 10 um tall. LVS merges the parallel fingers, so the schematic
keeps one device each, but the simulated extraction holds every finger and
about 160 wiring capacitors. With both cells extracted the runs at tt took
more CPU time: rotate 58.6 s against 51.6 s, settle 248.6 s against
212.8 s and trim 18.6 s against 14.3 s, while psrr was unchanged.

The planted fault buffer_sense_at_gate patched the schematic, which the
reference no longer simulates once the buffer is drawn. It is now a patch
of the layout script that takes the gates of xm2's two units from G. A
second fault crosses the quad's gates between VREF and FB, and LVS of the
drawn configuration catches it.

43. Resistor string in whole units
==================================

R2a and R2b ended in a half unit (l 31.5 um) and the R3 base in a 49.84 um
tail, so these three pieces matched no other unit. The string is now cut from
one unit, w 2.85 um and l 83.21 um (59.6 kOhm with heads at tt). R2a and R2b
are seven units each (417 kOhm) and the R3 base is five (298 kOhm). R1 is
three units in parallel, in series with one unit, one unit and a series pair,
all three in parallel, which makes 1/3 + 2/5 = 11/15 of a unit (43.7 kOhm).
That gives R2/R1 = 9.545 and base/R1 = 6.818. Among cuts of R1 up to 12 in
series by 12 in parallel, two sets of ratios lie near the centred 9.517 and
6.817: 9.545 and 6.818, and 9.500 with base/R1 0.24% off. The unit's length
keeps the resistance of R2 and the base. 83.21 um is the nearest length on
the generator's grid, 0.004% short.

The larger R2/R1 moved the trim bench at tt (nominal, schematic) from 10.41
to 12.16 ppm/C of box TC. The untrimmed error moved from +0.139% to -0.020%,
and the rotating VREF at code 32 from 0.9010 to 0.8996 V with the string
extracted, because the larger R2 passes a little less CTAT current. Span and
step did not move (-4.38/+4.24% and 0.137%).

The parallel branches of R1 carry unequal currents (2/5, 2/5 and 1/5), so
each unit moves R1 by its share of the power: 5/33 for each of the three
parallel units, 12/55 for each single unit and 3/55 for each unit of the
pair. The model solves the network from the schematic and weights each unit
so, which gives R1 a sigma of 0.124%. The first whole-unit cut had R1 as
three strings of eleven 16.59 um units (0.117%). The model's R1 term at tt
is 0.50 mV against 0.47 mV with that cut.

The four resistors have odd counts, so no order of the row puts every
centroid on the centre. The order was found by a search over the row with
R1's units weighted by their shares. The first moments of R1, R2a, R2b and
the base lie within 0.13 of a pitch (0.42 um) of each other and within 0.1
of a pitch of the centre, their second moments agree within 0.3%, and no two
neighbouring units belong to one resistor.

44. Drawing the resistor string
===============================

The first extraction shorted B to T0. T0 runs from its track above the row
down to the trim row on metal3, and the via stack at the top carried a via1
pad that touched the metal1 stub of the next unit, whose head goes to B. Only
via2 is needed there, and the via1 now sits at the bottom of the drop alone.

Each trim unit stands on its side, so that the row carries current along its
length and every junction drops one metal1 tap to the tree's edge. At a
6.0 um pitch Magic found 252 met1.3a errors, because the tap ran 0.22 um from
the heads' wide metal1 below the junction's bridge. The pitch is now 6.2 um,
and the bridge covers the whole height of the heads. The tree uses the same
pitch.

signoff refuses a drawn row whose deck never uses ``{vdd}`` unless the row's
reason says that the circuit has no supply. The string's row gives that
reason, as the PNP array's does.

The 26 units stand in one row between two dummies, above the left end of the
trim row. R2a, R2b and the base are chains taken left to right with their
links alternating between the bottom and top heads. Each of R1's units has
one head on its own node's track. R1's middle node has a track on each side,
joined on metal3 past the right dummy. T0 drops to the trim row on metal3
left of the first dummy, so it crosses no unit. The cell is 413 by 108 um
(44,408 um2, against 17,538 um2 for the row of 128 short units), and most of
it is the empty space right of the main row. The 87 um unit sets the height
and the trim row the width.

45. Drawing the trim tree
=========================

Magic found 756 met1.2 errors and the kit's deck 126 m1.2 errors at the gate
stubs. The 0.23 um stubs met gate contacts 0.29 and 0.31 um wide and 0.26 um
via pads, which left notches 0.015 to 0.04 um wide. The stubs are now
0.31 um wide.

The tree's resistance from tap to OUT is 13.7 and 17.7 kOhm at tt (codes 0
and 63), 89.4 and 73.6 kOhm at ss_cold and 7.8 and 8.6 kOhm at ff_hot, with
the taps at 0.86 and 0.94 V. The schematic gives the same values, since the
extraction adds capacitance only. At ss_cold and 1.62 V both halves of each
gate are weak near 0.86 V, so the drawn row's limit is taken from the ladder
budget (120 kOhm, 15% of the first 0.8 MOhm resistor) rather than from a
switch budget like that of the mirror legs.

In the testbenches' control blocks, ``>=`` and ``<`` are taken as output
redirections, so the worst figure is chosen with ``if`` and ``gt``. Each
``op`` opens a new plot, so the second operating point reads the first one's
result as ``op1.ron0_kohm``.

46. Supply tone through the trim tree's wiring
==============================================

With the tree extracted, the rejection of the 10 kHz supply tone at tt fell
from 50.7 to 48.1 dB at VREF (29.1 to 39.3 uV of tone) and from 45.0 to
44.3 dB at VREFB. The re-cut string alone, as a schematic, left it at
50.8 dB. The extraction gives the tree's nodes and taps 135 fF to VDD and
56 fF to trimb0 to trimb4, which sit at VDD at code 32. Most of it comes from
the metal2 straps, which cross the PMOS rows' n-wells, guard rings and VDD
bars. At code 32 every even gate is on, so half of the tree hangs on the
taps, whose impedance to ground is that of the R3 string, about 0.3 MOhm.
The schematic's 2 fF a node went to VSS, so it could not show this. With
both cells extracted, ss_cold gives 47.2 dB at VREF and 44.6 dB at VREFB
(49.0 and 44.8 dB before), and ff_hot 47.9 and 43.3 dB (49.1 and 43.9 dB
before), against 40 dB. The tree was left as drawn. Straps clear of the
n-wells would take off part of that capacitance.

47. Simulation time of the whole-unit string
============================================

The first whole-unit string held 192 resistors in place of 95 (R1 of 11 by
3 on a 16.59 um unit, R2a and R2b of 35, a base of 25), and each is the
corrected copy of the kit's subcircuit with its behavioural body. The
number of time points hardly moved (3,448 against 3,458 in the rotate run),
so the cost was in each point. That string was therefore re-cut to the 26
units of note 43, which with the trim units makes 90 resistors.

The CPU time of the benches at tt (``--samples 0``, string and tree
extracted unless stated) is given in the table below. The three columns were
run on the same machine on the same day.

==========  ==================  ===============  ===============
Bench       Before the drawing  128-unit string  26-unit string
==========  ==================  ===============  ===============
rotate      59.4 s              94.9 s           63.0 s
psrr        141.7 s             213.7 s          137.5 s
trim        not run             13.8 s           10.8 s
model       not run             41.1 s           40.9 s
==========  ==================  ===============  ===============

"Before the drawing" is the string and tree as schematics with estimated
wire loads (95 resistors). The extracted string of 26 units carries 241
wiring capacitors and four dummies, whose three terminals are all on VSS.

The re-cut moved the trim bench at tt from 12.14 to 12.57 ppm/C of box TC,
and the trimmed error from 0.229% to 0.235%. The unit's heads are now 0.15%
of its resistance in place of 0.75%, so R1, R2 and the base took a slightly
different TC, while the trim units that complete R3 kept theirs. The
untrimmed error (-0.019%), span and step did not move. The rotating VREF
read 0.89957 V against 0.89956 V, and the psrr bench 47.14 dB against
47.15 dB at VREF. The model agreed with the transistors within 0.003 mV
with both strings.

48. False operating point in the stab bench
===========================================

With the long resistor units, the planted Miller fault stopped the stab bench
at tt. Phase 2 landed on a false state of the poly resistors (VREF at
-0.63 V, A at 0.82 V and B at 2.23 V), while phases 0 and 1 and the run at
1.98 V solved. The fault changes no DC path, so the new netlist had led
Newton another way, and the circuit was not at fault. With the short units
the same fault read 27.33 degrees. A phase whose point is false is now run
again at the next smaller gmin (1e-13, 1e-14 and 1e-15, as the trim bench
does in note 27), and both of its AC runs use that gmin, because each solves
its own operating point. The faulted amplifier then reads 27.29 degrees at
tt (phase 2 at 1e-13) and 24.06 degrees at 1.98 V. The clean one reads 71.06
and 70.00 degrees with and without the retry.

49. Start-up run given up at a small time step
==============================================

In the clean-clone run with every cell drawn, the start-up run of ss_cold
seed 5, phase 1, stopped at 42.2 us with ngspice's "Timestep too small" on
the drain of a switch in the drawn trim tree. That node belongs to an
unselected branch, held only by off switches and its wiring capacitance, and
the stop came while the start-up fired. The same deck with a four times
finer step ran to the end and started (VREF 0.9067 V). The startup bench now
treats a run that ngspice gives up for its step as it treats a jump to a false
solution: the phase is run once more with the finer step, and the bench fails
if that run fails too. Seeds 1 to 5 at ss_cold then passed, one of them on
the retry.

50. Supply tone through the buffer follower's drain
===================================================

VREFB missed the 40 dB rejection of a 10 kHz supply tone hot at the bottom of
the supply range, a corner that the three sign-off corners leave out. The psrr
bench, run there with VREFB at its lightest and at its heaviest load, gave
the figures below before the fix (every cell extracted, commit 941bb26).

=====================================  ========  ========
105 C, 1.62 V, devices and VREFB load  VREF      VREFB
=====================================  ========  ========
ss, high passives, 2 pF                42.16 dB  39.91 dB
ss, high passives, 20 pF and 100 uA    42.27 dB  37.82 dB
tt, 2 pF                               44.01 dB  40.54 dB
tt, 20 pF and 100 uA                   44.09 dB  38.49 dB
=====================================  ========  ========

The follower's drain sat at VDD through its supply switch. Its drain
conductance (a native device of L 0.5 um) passed the tone to VREFB, and the
buffer's loop, with a crossover near 85 kHz, took off too little of it at
10 kHz, less so at 100 uA. A tone on the follower's drain alone, with the
rest of the circuit on a quiet supply, reached VREFB at -39.7 dB at ss with
full load and -43.5 dB at 2 pF (frozen-phase AC of the whole core with the
schematic buffer, 105 C, 1.62 V), the whole of the budget. The psrr bench
had run only at tt, ss_cold and ff_hot with VREFB at 2 pF, and the buffer's
own crossing run (note 34) had run the buffer alone at ff.

A longer follower is not to be had: the kit bins nfet_03v3_nvt only at L 0.5
to 0.8 um, and at W 10 only at L 0.5 um. More loop gain at 10 kHz would need
a faster output pole, which at 20 pF and no load already sets the phase margin
(62.2 degrees at ff_hot), or more supply current, of which 0.57 uA remained
at tt. The drain now has a native cascode of the follower's size. A fixed
gate would not serve it, because the follower's gate-source voltage spans
about 0.55 V over load and corner, so one of the two devices would leave
saturation somewhere. The cascode's gate is therefore the follower's gate
shifted up by an lvt PMOS source follower on 0.1 uA from GP, whose well sits
on its source so that VDD does not reach it. Three sizes of the level shifter
were compared by frozen-phase AC of the whole core with the schematic buffer:
W 20 / L 0.5 left the follower 0.17 V at ss, 105 C and 1.62 V, W 1 / L 4 left
the cascode 0.23 V there, and W 4 / L 1, the one drawn, leaves at least
0.20 V on the follower (ff, 105 C, 1.62 V, 100 uA) and 0.21 V on the cascode
(ss, -40 C, 1.62 V, 100 uA). The tone on the drain alone now reaches VREFB at
-54.4 dB at ss with full load and -59.0 dB at 2 pF.

With the cascode drawn and extracted (commit 9dbbd30), the psrr bench at
105 C and 1.62 V gives VREFB 41.87 and 41.73 dB at ss (2 pF, and 20 pF with
100 uA) and 43.50 and 43.05 dB at tt, against 41.97, 42.00, 43.88 and
43.90 dB at VREF, so VREFB is now held by the core's own rejection. The
buffer's worst phase margin moved from 62.2 to 60.1 degrees (ff_hot, 20 pF,
no load), its current at tt from 2.94 to 3.04 uA, the supply current at tt
from 15.43 to 15.55 uA, and the drawn cell from 24,209 to 25,501 um2.

The buffer's two short benches at the crossings (ff at 105 C and 1.62 V, ss
at -40 C and 1.98 V, ss and tt at 105 C and 1.62 V, ``signoff sim`` at
9dbbd30) gave at least 60.2 degrees of phase margin and at most 0.100 mV of
load change. The buffer alone, fed from the replica of a mirror leg, now
rejects the tone by at least 52.6 dB at 100 uA there, against 40.2 dB at ff,
105 C and 1.62 V before (note 34).

51. Buffer offset over a new mismatch sample
============================================

The cascode's devices changed the order of the drawn buffer's extraction and
so the mismatch draws of every seed, and the sign-off run at 9dbbd30 missed
the buffer_offset row: -2.51 mV at ss_cold, seed 5, with nine of 60 values
outside 2 mV (the seeds 3, 5 and 6 at every corner). The cascode did not add
offset. Over seeds 1 to 40 of the whole core at tt, 27 C and code 32, the
buffer's offset had a sigma of 0.77 mV with the extraction before the cascode
and 0.88 mV with the one after, and the schematic buffer alone gave 0.80 mV
with and without it. That is more than the 0.5 mV of the buffer's budget, so
the earlier sample had passed with little to spare.

Mismatch on one group of devices at a time (the buffer alone, tt, 30 seeds)
gave 0.48 mV from the input pair, 0.38 mV from the folding current sources,
0.25 mV from the load mirror and 0.09 mV from the cascodes. The next table
gives the whole buffer over 120 seeds for the sizes tried.

==============================================  ========
Sizes                                           Sigma
==============================================  ========
as drawn with the cascode                       0.74 mV
folding sources on four times their area        0.66 mV
and the input pair's area doubled               0.53 mV
and the load mirror on four times its area      0.47 mV
==============================================  ========

The third line is built. The pair is W 60 / L 6, drawn as four units of four
fingers, and each folding source is four W 10 / L 12 devices in series, the
W/L of the former W 5 / L 24 stack, so the currents stay as they were. The
pair's larger gate adds capacitance to VREF behind the ladder, which took
settling at ss_cold from 236.2 to 239.2 us at VREF. The folding nodes carry
more capacitance too, and the buffer's worst phase margin moved from 60.1 to
58.5 degrees (ff_hot, 20 pF, no load). The folding sources' gates add about
720 um2 of gate area to GP, which lowers the core loop's pole at the mirror
gates: its worst phase margin moved from 67.0 to 62.3 degrees (ff_hot) and
settling at tt from 187.1 to 194.7 us. The trim bench then gave a buffer
offset of -1.16 to 0.73 mV over its 60 seeds, and the cell grew to
31,955 um2 (sign-off run at commit fc85f12).
