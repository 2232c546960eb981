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
