..
   ---------------------------------------------------------------------------
   datasheet.rst  Tanrota reference datasheet
   ---------------------------------------------------------------------------

==========================================================
Tanrota: trimmed 0.900 V DEM bandgap reference for SKY130
==========================================================

1. Description
==============

Tanrota is a current-mode bandgap reference that gives 0.900 V after a single
trim at 27 C. It biases the laser-driver and receiver DACs of an optical-link
transceiver and drives a 2 pF gate load with no DC current. A Banba cell sums a
PTAT and a CTAT current in three equal PMOS mirror legs. Two legs feed the PNP
branches A and B (pnp_05v5, 1 to 8, common centroid) and the third feeds the
tapped output resistor R3. A one-hot sequencer in sky130_fd_sc_hd cells moves
the three legs through the three positions on every rising edge of a 100 kHz
clock, so the mirror mismatch averages out over each rotation cycle and one trim
point holds the output over supply and temperature. A 6-bit code selects one of
64 taps of R3, and a two-section RC ladder of res_xhigh_po and cap_mim_m3_1
removes the rotation ripple. A unity-gain buffer copies VREF to a second pin,
VREFB, which sources up to 100 uA into a DAC's resistor and which the trim
reads.

Unless a figure says otherwise, it comes from ``make signoff`` at commit
fc85f12 on 2026-12-26, which ran ``signoff run signoff/tanrota.toml`` over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and
ff_hot (ff, 1.98 V, 105 C, low passives), with 20 mismatch seeds a corner for
the trim rows and 10 for the ripple and start-up rows, and the supply
rejection also at 105 C and 1.62 V with tt and with ss devices and high
passives. That run ended SIGNOFF PASS. Every bench runs with the buffer on and
VREFB at its lightest load (2 pF, no current), except that the supply
rejection at 105 C and 1.62 V is also taken with 20 pF and 100 uA on VREFB. Every transistor figure simulates
every analog cell from its extracted layout (capacitance only) and the sequencer
from its synthesised netlist, with the poly resistor's body temperature
coefficient restored (section 12).
Figures marked *model* come from the error model of section 10, and those marked
*estimate* from ``.noise`` of the frozen phases (section 9).

2. Pins
=======

The top cell ``tanrota`` (ip/tanrota.spice) has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - CLK
     - input
     - rotation clock, 100 kHz, rising edge active
   * - RST_N
     - input
     - asynchronous reset, active low, holds phase 0 (rotation stopped)
   * - TRIM[5:0]
     - input
     - static trim code, 32 is mid scale
   * - VREF
     - output
     - 0.900 V after trim, 2 pF gate load, no DC load, never measured or
       loaded directly
   * - BUF_EN
     - input
     - static, high: output buffer on; low: buffer off, VREFB floats
   * - VREFB
     - output
     - buffered VREF, 0 to 100 uA sourced into a resistor to VSS, 2 to
       20 pF

3. Operating conditions
=======================

The reference is specified and simulated over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Clock frequency on CLK
     -
     - 100
     -
     - kHz
   * - Clock and RST_N edges
     -
     - 5
     -
     - ns
   * - Load on VREF (gate, no DC current)
     -
     - 2
     -
     - pF
   * - Load current out of VREFB
     - 0
     -
     - 100
     - uA
   * - Load capacitance on VREFB
     - 2
     -
     - 20
     - pF
   * - Trim temperature and supply
     -
     - 27, 1.8
     -
     - C, V

4. Electrical characteristics
=============================

The table gives each figure at typical (the nominal run at tt) and the least and
greatest values over the three corners and, where the row has them, the
mismatch seeds. All come from the run named in section 1. Source *extracted*
means transistor-level with every analog cell extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage VREF, code 32, untrimmed
     - rotating, corner's supply and temperature, no mismatch
     - 0.8982
     - 0.8996
     - 0.8996
     - V
     - extracted
   * - Output voltage VREFB, code 32, untrimmed
     - as above, VREFB unloaded
     - 0.8983
     - 0.8996
     - 0.8996
     - V
     - extracted
   * - Untrimmed error
     - 27 C, 1.8 V, code 32, 60 seeds
     - -0.966
     - -0.020
     - 0.650
     - %
     - extracted
   * - Trimmed error, worse of VREF and VREFB
     - 1.62 to 1.98 V, -40 to 105 C, one trim at 27 C, 60 seeds
     - 0.145
     - 0.235
     - 0.414
     - % (worst)
     - extracted
   * - Box temperature coefficient after trim
     - worse pin, worst supply, -40 to 105 C, no mismatch
     - 12.4
     - 12.4
     - 13.1
     - ppm/C
     - extracted
   * - Box temperature coefficient after trim
     - as above, 20 mismatch seeds a corner, each trimmed at 27 C
     - 9.4
     -
     - 29.8
     - ppm/C
     - extracted
   * - Trim step
     - measured from codes 0 and 63
     - 0.1365
     - 0.1369
     - 0.1374
     - %
     - extracted
   * - Trim span about code 32
     - codes 0 and 63, tt
     - -4.38
     -
     - +4.24
     - %
     - extracted
   * - Rotation ripple at VREF
     - peak to peak, 10 seeds a corner
     - 0.04
     - 0.09
     - 0.96
     - mV
     - extracted
   * - Rotation ripple at VREFB
     - peak to peak, 10 seeds a corner
     - 0.05
     - 0.08
     - 1.06
     - mV
     - extracted
   * - Supply rejection at VREF
     - 10 kHz, 10 mV tone on VDD, rotating; Min at ss, 105 C, 1.62 V
     - 41.8
     - 47.5
     - 47.5
     - dB
     - extracted
   * - Supply rejection at VREFB
     - as above; Min at ss, 105 C, 1.62 V, 20 pF and 100 uA on VREFB
     - 41.6
     - 47.1
     - 47.4
     - dB
     - extracted
   * - Settling of VREF to 1%
     - 10 us supply ramp from 0 V, clock running
     - 133.9
     - 194.7
     - 239.2
     - us
     - extracted
   * - Settling of VREFB to 1%
     - as above
     - 134.9
     - 196.1
     - 240.9
     - us
     - extracted
   * - Supply current
     - rotating, tt, VREFB unloaded
     -
     - 15.53
     -
     - uA
     - extracted
   * - Supply current
     - rotating, ss_cold and ff_hot (no limit there)
     - 11.37
     -
     - 21.62
     - uA
     - extracted
   * - Core loop phase margin
     - worst frozen phase
     - 62.3
     - 65.7
     - 73.4
     - deg
     - extracted
   * - Core loop phase margin
     - ss, -40 C, 1.98 V
     - 63.0
     -
     -
     - deg
     - extracted
   * - Output after start-up
     - worst frozen phase, 10 seeds a corner
     - 0.886
     -
     - 0.907
     - V
     - extracted
   * - Output noise at 10 Hz
     - worst frozen phase
     - 11.9
     - 12.8
     - 13.8
     - uV/rtHz
     - estimate
   * - Output noise, 1 Hz to 1 MHz
     - rms, worst frozen phase, make noise-spectrum before the buffer
     - 140
     - 144
     - 163
     - uV
     - estimate

The rotation removes the mirror's share of the untrimmed spread. With mismatch
on the mirror devices alone (30 seeds at tt), the sigma of VREF is 3.79 mV in
a frozen phase. The rotated figure of the dem_sigma rows, 0.0046 mV (ratio
0.0012), is the sigma of the mean of the three frozen DC solutions, which the
specification allows for the rotated mean. In that mean a first-order mirror
error cancels by construction, so the figure is residue of second order and does
not measure the rotation itself. The transient evidence is the frozen_gap row:
over 30 rotating transients with full mismatch, the rotating mean at the trim
tap stays within 0.37 mV of the mean of the three frozen phases (ff_hot, seed 9).
The rotating error is therefore at most about 0.37 mV against the frozen
3.79 mV, and the frozen-phase DC solutions stand for the rotating part in
the trim bench.

5. Offsets and errors before and after trim
===========================================

The untrimmed spread comes from the amplifier's offset and the resistor ratios,
which rotation does not touch. The table sets the transistor seeds of the trim
bench beside the error model's prediction for 2000 parts at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - Untrimmed mean, 20 seeds
     - -0.044
     - -0.012
     - -0.073
     - %
     - extracted
   * - Untrimmed sigma, 20 seeds
     - 0.344
     - 0.361
     - 0.330
     - %
     - extracted
   * - Untrimmed mean, 2000 parts
     - -0.029
     - 0.005
     - -0.059
     - %
     - model
   * - Untrimmed sigma, 2000 parts
     - 0.456
     - 0.470
     - 0.442
     - %
     - model
   * - Trimmed error, worst of 20 seeds
     - 0.360
     - 0.319
     - 0.414
     - %
     - extracted
   * - Parts within 0.75% after trim
     - 100
     - 100
     - 100
     - %
     - model
   * - Parts within 0.30% after trim
     - 99.65
     - 99.60
     - 99.40
     - %
     - model

The model splits the untrimmed sigma at tt into its terms: the amplifier's offset
gives 3.83 mV, the R3 base 1.15 mV, R2b 0.90 mV, R1 0.50 mV, Q1 0.46 mV, R2a
0.32 mV, the array of eight 0.15 mV and the trim units 0.11 mV. The mirror legs
give 0.0006 mV once rotated. The model's systematic offset of the amplifier is
0.15 mV at tt (B above A). No part of the model's 2000 falls outside the trim
range. The worst transistor seed after trim is 0.414% (ff_hot, seed 9). The model
knows no buffer, whose offset VREF carries after a trim at VREFB, so it reads
the trimmed tail short. The rows of parts within 0.75% and 0.30% come from
``make model-records`` at 1c81ca0, before the cells were drawn, and were not
run again.

6. Trim
=======

Code k selects the tap at R_base + k R_unit of the output string, so VREF(k) =
VREF(32) (1 + s (k - 32)) with a step s of 0.137%. The trim procedure
(``python3 -m tanrota.trim RECORD``) reads a tester record of a 27 C, 1.8 V
measurement at code 32, returns the nearest code, and after a verify measurement
moves one code if the error still exceeds half a step. The measurement is
taken at VREFB with the buffer on, through a tester channel of 1 MOhm or more,
with the part rotating and VREFB averaged over whole rotation cycles. The
record is plain text with one key a line, as in the following example
(tests/cases/good_w11.rec).

::

   format      tanrota-record 3
   part        W11-X03-Y06
   temp_c      27.0
   vdd_v       1.800
   code        32
   vref_v      0.888800
   clock_hz    100000.0
   rst_n       high
   cycles      8
   pin         VREFB
   buf_en      high
   load_ohm    10000000000.0

VREF is never measured or loaded directly: its output resistance is that of
the ripple ladder and the trim tap (section 8), so a 1 GOhm meter would pull it
down by about 0.6%. The trim corrects VREFB, and VREF carries the buffer's
offset. The value key keeps its name, vref_v, and holds the voltage of the
named pin.

The procedure refuses a record that is garbled, that was not taken at code 32,
27 C and 1.8 V, that was taken at VREF, with the buffer off or through less than
1 MOhm, or whose condition keys show a frozen part (RST_N low, the clock
stopped or no whole cycle averaged). A part measured frozen would carry the
mirror error of phase 0, 3.8 mV sigma, which rotation removes later. From the
error model, the transfer of all 64 codes has an end-point INL under 0.0003 step
for the nominal part and under 0.28 step over 2000 parts, with DNL under 0.07
step (doc/records/model_linearity.txt, ``make model-records``).
doc/records/model_yield.txt gives the yield against the trim limit.

7. Start-up, reset and clock
============================

A start-up circuit pulls the mirror gate low until a replica of branch A shows a
conducting PNP, and holds the amplifier's output stage off while it acts. From a
10 us supply ramp VREF settles within 1% in 194.7 us at tt and 239.2 us at
ss_cold, and VREFB 1 to 2 us later. In the runs before the cells were drawn,
the start-up fired about three times at ss_cold before it held, which the
settling time includes; that count was not taken again. The buffer's loop is
open while VREF rises, and VREFB follows VREF up from below: it never passes its
final level (buffer_powerup row). With a 1 ms ramp every corner started
in a record taken before the buffer was added (doc/startup_slow.rst).

RST_N is an asynchronous active-low reset. Asserted between clock edges it sets
phase 0 at once (PH = 001, PHB = 110) and holds it through clock edges for as
long as it stays low. The first rising CLK edge after release selects phase 1,
then phase 2, then phase 0 again. The sequencer's register is undefined at
power-up, so a reset is needed for defined outputs. Without one, every unused
register state reaches the one-hot cycle within three rising edges. The
sequencer testbench checks all of this on the RTL and on the netlist of kit
cells (1020 checks, none failed), and after a reset from an unknown start no
output bit is unknown. These are functional results with unit-delay cell
models.

The rotation clock must run at 100 kHz for the output to average the mirror
legs. A stopped clock leaves the output at the frozen value of its phase, whose
mirror error is 3.8 mV sigma.

8. Output buffer
================

The buffer copies VREF to VREFB with unity gain. Its input is the gate of an
NMOS pair, VREF's only added load. The pair drives a folded cascode,
whose output sets the gate of a native NMOS follower. The follower's drain
faces VDD through a native cascode, whose gate is the follower's gate shifted
up by a PMOS source follower, so a supply tone meets the output resistance of
both devices. The follower's gate sits below VREFB, from 0.49 V at ff_hot and
no load to 0.96 V at ss_cold and 100 uA (buffer_dc bench), and the folded
output reaches both ends. A
9.8 pF capacitor from that gate to VSS sets the dominant pole, so the gate stays
still when VDD moves, and a standing sink of about 0.9 uA keeps the follower
conducting at no load. The currents are scaled copies of a mirror leg, taken
from its gate GP. The sense input of the pair is tied to VREFB inside the core.

BUF_EN low turns off every current source, opens the supply switch above the
cascode and pulls the follower's gate low, so VREFB floats and the buffer draws
only leakage. BUF_EN is a static pin. Turning the buffer on moves the pair's
channel charge into VREF behind the 5 MOhm ladder: VREF rises by 170 mV and is
back within 0.1% 160 us later (buffer_enable bench, buffer and ladder alone
with the 2 pF load, tt; 166 mV and 233 us at ss_cold, 179 mV and 107 us at
ff_hot; ``signoff sim`` at fc85f12, a bench that no row uses). With BUF_EN tied
high at power-up, the settling figures include it.

The table gives the buffer's own figures. Those from the buffer_dc and
buffer_ac benches simulate the buffer alone, fed through the ripple ladder,
with GP from a replica of one mirror leg; the others come from the core.

.. list-table::
   :header-rows: 1
   :widths: 34 24 9 9 9 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - Offset, VREFB less VREF
     - no load, over the trim sweep, 20 seeds a corner
     - -1.16
     - 0.023
     - 0.73
     - mV
   * - Load regulation
     - 0 to 100 uA into 9 kOhm
     - 0.037
     - 0.037
     - 0.047
     - mV
   * - VREFB drop under a 1 MOhm tester channel
     - 27 C, 1.8 V, code 32
     - 0.0036
     - 0.0037
     - 0.0038
     - mV
   * - Phase margin
     - 2 and 20 pF, 0 and 100 uA
     - 58.5
     - 64.4
     - 82.8
     - deg
   * - Quiescent current
     - VREFB unloaded
     - 2.95
     - 3.02
     - 3.04
     - uA
   * - Current with BUF_EN low
     - VREFB into 9 kOhm
     - 0.033
     - 0.042
     - 0.151
     - nA
   * - VREFB above its final level at power-up
     - 10 us supply ramp
     - -1.49
     - -0.83
     - -0.47
     - mV
   * - Output resistance of VREF
     - 27 C, 1.8 V, code 32
     - 5.30
     - 6.24
     - 7.13
     - MOhm

9. Noise
========

ngspice has no periodic noise analysis, and its devices are silent in
transient. The output noise is therefore an estimate from ``.noise`` of the core
held in each of its three frozen phases at code 32, with the ladder and the
2 pF load, and the worst phase is given. At 10 Hz it is 12.8 uV/rtHz at tt, 13.8
at ss_cold and 11.9 at ff_hot, and the phases agree within 0.01%. Flicker noise
makes almost all of it: the base current of the PNP array gives 70 to 83% and the
amplifier's input pair 16 to 29%, the mirror under 1% and the resistors about
0.1%. The rotation averages part of the mirror's share, which the estimate does
not credit. Above the ladder's poles, from about 30 kHz, the ladder's own thermal
noise dominates, and VREF falls to 3.3 nV/rtHz at 1 MHz at tt. The estimate
misses the 1 uV/rtHz at 10 Hz of the specification's stretch row by about 13
times. The spectrum is doc/noise_spectrum.txt (``make noise-spectrum``).

The kit's poly resistor bodies are silent in ``.noise``, so the noise bench
simulates a copy of the resistor whose body makes its thermal noise, and checks
on every run that a lone ladder unit gives 4kTR (0.9995 of it at every corner).

10. Error model
===============

The model (tanrota/model.py) writes VREF of each frozen phase from the Banba
cell's equations. Q1 sets V_A = VEB1(I_E1), branch A takes I = I_E1 + V_A / R2a
from its leg, the amplifier holds B at V_A plus its offset, branch B balances
VEB8(I_E8) + I_E8 R1 = V_B against its leg's current, and the TOP leg feeds R3
with its own drain conductance. VREF is the TOP current times the resistance
below the selected tap, and the rotated output is the mean of the three phases.
The model bench takes the VEB tables of the PNP pair over current and
temperature, the resistor values and tap fractions, the leg currents of the
mirror and switches against drain voltage, and the amplifier's systematic offset
from block simulations at the same corner, and the sigmas from the kit's
mismatch coefficients with the devices' gm/I from the same runs. The same bench
solves the core's three frozen phases at code 32.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Untrimmed VREF, transistors (extracted)
     - 899.82
     - 899.21
     - 898.58
     - mV
   * - Untrimmed VREF, model
     - 899.82
     - 899.23
     - 898.70
     - mV
   * - Agreement (limit 2 mV)
     - 0.003
     - 0.022
     - 0.119
     - mV

The Monte Carlo of the model draws 2000 parts with seed 1, trims each with
tanrota.trim, the procedure that the tester uses, and judges it at the seven
temperatures of the trim bench from -40 to 105 C and at 1.62, 1.8 and 1.98 V.
Yield within 0.75% is 100% at every corner (stretch row, at least 99%).

The model also predicts the rotation ripple, whose tail ten transistor seeds a
corner cannot sample. Each part's three frozen phases at code 32 form a
staircase at the trim tap, which the model passes through the response of the
drawn output chain (string, trim tree, ladder, buffer and the 2 pF load,
extracted) at the harmonics of the 33.3 kHz rotation, taken by the model
bench from an AC run at the corner. The table gives the result over 50000
parts and its comparison with the rotate bench's ten seeds a corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Ripple at VREF, 99.9th percentile, model
     - 1.80
     - 0.89
     - 3.57
     - mV
   * - Ripple at VREFB, 99.9th percentile, model
     - 1.74
     - 0.86
     - 3.17
     - mV
   * - Seeds' ripple over the model's, from each seed's frozen phases
     - 0.65 to 1.13
     - 0.67 to 0.98
     - 0.63 to 0.98
     -
   * - Frozen-phase spread, model over seeds
     - 1.26
     - 0.92
     - 1.67
     -

The model reads high. The core's loop does not settle within a 10 us phase,
so the rotating staircase is smaller than the frozen levels and its edges are
slowed, which the model leaves out; the seeds ripple 0.77 of its prediction at
the median. Its spread of the frozen phases also reads 1.67 times the seeds'
at ff_hot (doc/records/ripple_model.txt and ripple_spread.txt). The stretch
row ripple_p999 at 2 mV is therefore missed as the model reads it at ff_hot,
and it stays listed as open.

11. Sequencer and layout
========================

The sequencer is a 3-bit shift register whose next state feeds Q0 = NOR(Q0, Q1),
with a decode that drives exactly one phase in every state. The stock OpenROAD
flow (``make flow``) routes it on sky130hd with 35 cells (231.5 um2 of cell area)
on a 44.16 by 43.52 um die. The routed layout has no routing DRC error and no
antenna violation. With routed parasitics and a 5% derate, the worst setup slack
is 7995.1 ns at ss_n40C_1v60 and the worst hold slack 0.285 ns at ff_n40C_1v95.

Every analog cell is drawn by one Magic script from the kit's device
generators (scripts/layout/, ``make layout``) and passes DRC (the kit's
KLayout deck and Magic's full rules) and LVS in signoff/tanrota_drawn.toml,
SIGNOFF PASS in the same run. Each cell has its pins on its edges, so that it
can be placed in a column beside the others. The table gives the matching that
each cell is drawn with and its area.

.. list-table::
   :header-rows: 1
   :widths: 18 64 18

   * - Cell
     - Layout
     - Area (um2)
   * - tanrota_mirror
     - two rows, the upper devices and the lower devices of the legs each as D 0 1 2 2 1 0 D, each device of two halves
     - 3568
   * - tanrota_switch
     - nine alike columns, leg by leg
     - 608
   * - tanrota_pnp
     - 3 by 3 array, Q1 in the centre
     - 411
   * - tanrota_rstring
     - 26 units of one geometry (R1, R2a, R2b, R3 base) interdigitated between dummies; the 64 trim units in a row with their taps on the tree's edge
     - 44408
   * - tanrota_trim
     - six-level transmission-gate tree, one row a level, drawn by loops
     - 32114
   * - tanrota_amp
     - input pair and load each a common-centroid quad with dummies, room beside the pair for a chopper, MIM arrays, long resistor stripes
     - 41889
   * - tanrota_startup
     - replica leg, PNP, five resistor stripes, sense inverter, delay capacitor
     - 26028
   * - tanrota_filter
     - twelve alike resistor units, two capacitor columns, MID and VREF between VSS planes
     - 23052
   * - tanrota_buffer
     - input quad under a VSS shield, folded cascode, native follower and its drain cascode, level shifter in a well of its own, four MIM units
     - 31955

The analog cells add up to 204,033 um2, and the routed sequencer is a 44.16 by
43.52 um die. The cells are not yet assembled into one top layout; no clock or
phase line may cross MID, VREF or the buffer's input when they are.

12. Limitations
===============

- ngspice drops the body temperature coefficient of res_xhigh_po, because the
  kit writes the body as a voltage-dependent expression resistor. Every run
  restores the kit's own tc1 and tc2 (``make models``). With the kit's device as
  ngspice runs it, the untrimmed box TC at tt reads 72.8 ppm/C instead of
  9.2 ppm/C (``make tc1``).
- The noise at 10 Hz misses the stretch row (section 9), and the estimate gives
  no credit for the rotation.
- The cells are drawn and extracted one by one, not yet assembled into one
  top layout, so the routes between them are not extracted. The routed
  sequencer of the flow carries clock-tree buffers that the simulated netlist
  lacks.
- LVS does not check placement order, so the common-centroid orders of the
  mirror rows, the string and the amplifier's quads were read in their
  scripts, not checked by a tool.
- The error model reads the rotation ripple high (section 10).
- The areas are bounding boxes. Most of the string's is empty beside its
  short main array, which sits above one end of the 64-unit trim row.
- A stopped clock, or RST_N held low (for example tied to a chip reset that
  stays asserted), leaves the output at the frozen value of phase 0, whose
  mirror error is 3.8 mV sigma, and nothing flags it. The integrator must run
  the clock and release RST_N.
- BUF_EN is a static pin. Turning the buffer on disturbs VREF for 107 to
  233 us (section 8).
- The trim is read at VREFB. VREF must not be measured or loaded, since its
  output resistance is several MOhm.
- The supply current at ff_hot is 21.6 uA, above the 16 uA that the
  specification sets at typical only.
- The 5 ns edges on CLK and RST_N exceed the transition for which the first
  buffers of the routed sequencer are characterised, so their delays are
  extrapolated.

13. Curves
==========

The curves are plotted by ``make datasheet`` (scripts/datasheet.py) from the
tables in doc/records, which ``make datasheet-records`` took from the run named
in section 1, and from doc/noise_spectrum.txt.

VREF after trim against temperature at the three supplies, each corner:

.. image:: datasheet_vref_temp.png

Untrimmed and worst trimmed error of every mismatch seed:

.. image:: datasheet_errors.png

VREF over the rotating run of the worst ripple seed (ff_hot, seed 7):

.. image:: datasheet_ripple.png

VREF from power-up at each corner, up to where each settle run stopped:

.. image:: datasheet_startup.png

Loop gain of the core in frozen phase 0:

.. image:: datasheet_loopgain.png

Output noise estimate, worst frozen phase:

.. image:: datasheet_noise.png

Drawn cells (mirror, switch matrix, PNP array, resistor string, trim tree,
amplifier, start-up, filter and buffer) and the routed sequencer:

.. image:: layout_mirror.png
.. image:: layout_switch.png
.. image:: layout_pnp.png
.. image:: layout_rstring.png
.. image:: layout_trim.png
.. image:: layout_amp.png
.. image:: layout_startup.png
.. image:: layout_filter.png
.. image:: layout_buffer.png
.. image:: flow_sequencer.png
