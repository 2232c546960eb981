# Tanrota

Tanrota is a trimmed 0.900 V current-mode bandgap reference for the SKY130 process. It biases the
DACs of an optical-link transceiver and drives a 2 pF gate load with no DC current, from 1.62 to
1.98 V and -40 to 105 C. A Banba cell sums a PTAT and a CTAT current in three equal PMOS mirror
legs. Two legs feed the PNP branches A and B and the third feeds the tapped output resistor. A
one-hot sequencer rotates the three legs through the three positions on every rising clock edge
(dynamic element matching), so the mirror mismatch averages out and a single trim at 27 C holds
the output. A 6-bit code selects one of 64 taps of the output resistor, and a two-section RC ladder
removes the rotation ripple. A unity-gain buffer copies VREF to a low-impedance pin, VREFB, which
the trim reads and which can drive a DAC's resistor.

The design follows the current-mode cell with a rotated mirror described in *Design of the Precise
Voltage Reference Using the Dynamic Element Matching Method* (master's thesis, Brno University of
Technology, 2024; title translated from Czech), sections 2.2 and 3.6.2.

## 1. Block diagram

```
 VDD ──┬─────────────────────────────────────────────┐
       │ tanrota_mirror: 3 lvt legs, gates GP        │ tanrota_startup (pulls GP, holds X)
       └──┬────┬────┬──┘                             │ tanrota_amp (output stage drives GP)
   tanrota_switch: 9 transmission gates, PH/PHB      │   ▲ INN = A   ▲ INP = B
      A ├────┼────┼──────────────────────────────────┼───┘           │
 Q1 ∥ R2a   B├────┼──────────────────────────────────┼───────────────┘
  (R1 + 8 Q2) ∥ R2b│ TOP
            tanrota_rstring (R3 base + 64 units) ── tanrota_trim (TRIM) ── tanrota_filter ──┬── VREF
                                                                   tanrota_buffer (BUF_EN, GP) ┴── VREFB
 CLK, RST_N ── tanrota_sequencer (sky130_fd_sc_hd) ── PH[2:0], PHB[2:0]
```

## 2. Pins

The top cell `tanrota` (ip/tanrota.spice) has the following pins.

| Pin       | Direction | Description                                             |
|-----------|-----------|---------------------------------------------------------|
| VDD       | supply    | 1.62 to 1.98 V                                          |
| VSS       | supply    | ground and substrate                                    |
| CLK       | input     | rotation clock, 100 kHz                                 |
| RST_N     | input     | active low, holds phase 0 (rotation stopped)            |
| TRIM[5:0] | input     | static trim code, 32 is mid scale                       |
| VREF      | output    | 0.900 V after trim, 2 pF gate load, no DC load          |
| BUF_EN    | input     | high: output buffer on; low: buffer off, VREFB floats   |
| VREFB     | output    | buffered VREF, 0 to 100 uA sourced, 2 to 20 pF          |

## 3. Results

Every analog cell is drawn in Magic from the kit's device generators, by one script a cell in
scripts/layout/, passes DRC and LVS, and is simulated from its extraction (capacitance only) in every
row of the reference. The sequencer is simulated from its synthesised netlist of kit cells, and its
routed layout is timed by the OpenROAD flow but not simulated. The following table gives the state of
each cell and view. The area is that of the drawn cell's bounding box.

| Cell              | Schematic               | Simulated in the reference | Drawn                               | DRC   | LVS   | Area (um2) |
|-------------------|-------------------------|----------------------------|-------------------------------------|-------|-------|-----------:|
| tanrota_mirror    | ip/tanrota_mirror.spice | extraction, every row      | scripts/layout/tanrota_mirror.tcl   | clean | match |       3568 |
| tanrota_switch    | ip/tanrota_switch.spice | extraction, every row      | scripts/layout/tanrota_switch.tcl   | clean | match |        608 |
| tanrota_pnp       | ip/tanrota_pnp.spice    | extraction, every row      | scripts/layout/tanrota_pnp.tcl      | clean | match |        411 |
| tanrota_rstring   | generated, gen_rstring  | extraction, every row      | scripts/layout/tanrota_rstring.tcl  | clean | match |      44408 |
| tanrota_trim      | generated, gen_trim     | extraction, every row      | scripts/layout/tanrota_trim.tcl     | clean | match |      32114 |
| tanrota_amp       | ip/tanrota_amp.spice    | extraction, every row      | scripts/layout/tanrota_amp.tcl      | clean | match |      41889 |
| tanrota_startup   | ip/tanrota_startup.spice| extraction, every row      | scripts/layout/tanrota_startup.tcl  | clean | match |      26028 |
| tanrota_filter    | ip/tanrota_filter.spice | extraction, every row      | scripts/layout/tanrota_filter.tcl   | clean | match |      23052 |
| tanrota_buffer    | ip/tanrota_buffer.spice | extraction, every row      | scripts/layout/tanrota_buffer.tcl   | clean | match |      31955 |
| tanrota_sequencer | synthesised netlist     | netlist, every row         | routed by the OpenROAD flow         | routing DRC of the flow | not run | 1922 (die) |

The analog cells add up to 204,033 um2. The cells holding res_xhigh_po (string, amplifier, start-up,
filter) are simulated from their extractions with the resistor's body TC restored (section 6); the
others from signoff's own extraction. Every cell also has one short row of its own, on that block
alone at every corner, in the drawn configuration `signoff/tanrota_drawn.toml`. The next table gives
those rows from the run named below.

| Row                    | Figure                    | Limit                 | tt       | ss_cold  | ff_hot   |
|------------------------|---------------------------|-----------------------|----------|----------|----------|
| mirror_top_current     | drawn_mirror.top_pct      | -1 to 1 %             | -0.203   | -0.154   | -0.241   |
| switch_on_resistance   | drawn_switch.ron_kohm     | at most 40 kOhm       | 2.16     | 23.90    | 1.16     |
| pnp_delta_vbe          | drawn_pnp.dvbe_mv         | 53.0 to 55.5 mV, 27 C | 54.43    | 54.45    | 54.40    |
| rstring_ratio          | drawn_rstring.ratio_pct   | -1 to 1 %             | -0.0011  | -0.0011  | -0.0011  |
| trim_on_resistance     | drawn_trim.ron_kohm       | at most 120 kOhm      | 17.7     | 89.4     | 8.6      |
| amp_gain               | drawn_amp.gain_db         | at least 50 dB        | 60.7     | 62.6     | 53.9     |
| startup_kick           | drawn_startup.kick_ua     | at least 10 uA        | 125.2    | 109.1    | 132.7    |
| filter_attenuation     | drawn_filter.atten_db     | at least 7 dB, 27 C   | 16.20    | 19.61    | 12.75    |
| buffer_load_regulation | drawn_buffer.load_mv      | -0.9 to 0.9 mV        | 0.037    | 0.038    | 0.047    |

The table below lists every row of the locked limits and the rows of the project's own
configuration. Typical is the nominal run at tt (1.8 V, 27 C, no mismatch). Worst is the worst value
over the row's corners and mismatch seeds. Source *extracted* means transistor-level simulation with
every analog cell extracted and the poly resistor's body TC restored; *model* is the error model of
the datasheet's section 10; *estimate* is `.noise` of the frozen phases. Every bench runs with the
buffer on and VREFB at its lightest load (2 pF, no current), as the part is trimmed and used. The
four rows hot at the bottom of the supply range (105 C, 1.62 V) run at tt and at ss with high
passives, with VREFB at 2 pF and again at 20 pF and 100 uA into 9 kOhm. All figures are from
`make signoff` at commit fc85f12 on 2026-12-26 (`signoff run` of both configurations, report in
build/signoff/tanrota/report.json), which ended SIGNOFF PASS for both configurations. The datasheet
(doc/datasheet.rst) gives the characteristics as minimum, typical and maximum, with its curves.

| Row                       | Figure                       | Limit              | Typical  | Worst                          | Source              | Status  |
|---------------------------|------------------------------|--------------------|----------|--------------------------------|---------------------|---------|
| trimmed_error             | trim.error_pct               | at most 1.0 %      | 0.235    | 0.414 (ff_hot, seed 9)         | extracted           | met     |
| tc_box                    | trim.tc_ppm                  | at most 50 ppm/C   | 12.45    | 13.12 (ss_cold), no mismatch; 9.37 to 29.81 over the 60 seeds | extracted | met |
| ripple                    | rotate.ripple_mv             | at most 2.0 mV     | 0.087    | 0.961 (ff_hot, seed 7)         | extracted           | met     |
| psrr_10k                  | psrr.psrr_db                 | at least 40 dB     | 47.47    | 46.80 (ff_hot); 41.81 at ss, 105 C, 1.62 V (psrr_hot_low) | extracted | met |
| settling                  | settle.settle_us             | at most 300 us     | 194.7    | 239.2 (ss_cold)                | extracted           | met     |
| supply_current            | rotate.idd_ua                | at most 16 uA      | 15.53    | tt only                        | extracted           | met     |
| function_typical          | rotate.vref_v                | 0.864 to 0.936 V   | 0.8996   | tt only                        | extracted           | met     |
| function                  | rotate.vref_v                | 0.864 to 0.936 V   | 0.8996   | 0.8982 (ff_hot)                | extracted           | met     |
| phase_margin              | stab.pm_deg                  | at least 50 deg    | 65.7     | 62.3 (ff_hot)                  | extracted           | met     |
| startup                   | startup.vref_v               | 0.85 to 0.95 V     | seeds only | 0.8864 (ss_cold, seed 2)     | extracted           | met     |
| dem_sigma_frozen          | dem.frozen_mv                | stretch, sigma     | 3.79     | 30 seeds at tt                 | extracted           | printed |
| dem_sigma_rotating        | dem.rotating_mv              | stretch, sigma     | 0.0046   | 30 seeds at tt                 | extracted           | printed |
| model_agreement           | model.agreement_mv           | at most 2.0 mV     | 0.003    | 0.119 (ff_hot)                 | model and extracted | met     |
| sequencer_bench           | sequencer.errors             | at most 0          | 0        | RTL and netlist                | RTL and netlist     | met     |
| sequencer_reset           | sequencer.unknown_bits       | at most 0          | 0        | RTL and netlist                | RTL and netlist     | met     |
| flow_violations           | flow.violations              | at most 0          | 0        | routed sequencer               | routed sequencer    | met     |
| setup_slack               | flow.setup_slack_ns          | at least 0 ns      | 7995.1   | slow and fast, 5% derate       | routed sequencer    | met     |
| hold_slack                | flow.hold_slack_ns           | at least 0 ns      | 0.285    | slow and fast, 5% derate       | routed sequencer    | met     |
| untrimmed_error           | trim.untrimmed_pct           | stretch            | -0.020   | -0.966 to 0.650 (60 runs)      | extracted           | printed |
| noise_10hz                | noise.vn_10hz_uv             | stretch, 1 uV/rtHz | 12.8     | 13.8 (ss_cold)                 | extracted, estimate | missed  |
| model_yield               | model.yield_pct              | stretch, 99 %      | 100      | 100 (ff_hot)                   | model               | met     |
| ripple_p999               | model.ripple_p999_mv (own)   | stretch, 2.0 mV    | 1.80     | 3.57 (ff_hot)                  | model               | missed  |
| phase_margin_high_vdd     | stab.pm_deg (own)            | at least 50 deg    | -        | 63.0 (ss_cold at 1.98 V)       | extracted           | met     |
| settle_final              | settle.final_v (own)         | 0.864 to 0.936 V   | 0.8965   | 0.8945 (ss_cold)               | extracted           | met     |
| frozen_gap                | rotate.frozen_gap_mv (own)   | at most 1 mV       | 0.311    | 0.366 (ff_hot, seed 9)         | extracted           | met     |
| buffer_load               | buffer_dc.load_mv (own)      | -0.9 to 0.9 mV     | 0.037    | 0.047 (ff_hot)                 | extracted           | met     |
| buffer_off                | buffer_dc.off_na (own)       | at most 10 nA      | 0.042    | 0.151 (ff_hot)                 | extracted           | met     |
| buffer_current            | buffer_dc.iq_ua (own)        | at most 3.5 uA     | 3.02     | tt only                        | extracted           | met     |
| buffer_phase_margin       | buffer_ac.pm_deg (own)       | at least 50 deg    | 64.4     | 58.5 (ff_hot, 20 pF, no load)  | extracted           | met     |
| buffer_offset             | trim.buffer_offset_mv (own)  | -2 to 2 mV         | 0.02     | -1.16 (ss_cold, seed 10)       | extracted           | met     |
| buffer_powerup            | settle.powerup_mv (own)      | at most 45 mV      | -0.83    | -0.47 (ff_hot)                 | extracted           | met     |
| function_vrefb            | rotate.vrefb_v (own)         | 0.864 to 0.936 V   | 0.8996   | 0.8983 (ff_hot)                | extracted           | met     |
| ripple_vrefb              | rotate.ripple_vrefb_mv (own) | at most 2.0 mV     | 0.084    | 1.055 (ff_hot, seed 2)         | extracted           | met     |
| psrr_10k_vrefb            | psrr.psrr_vrefb_db (own)     | at least 40 dB     | 47.09    | 45.99 (ff_hot); 41.63 at ss, 105 C, 1.62 V, 20 pF and 100 uA (psrr_vrefb_hot_low_loaded) | extracted | met |
| psrr_hot_low              | psrr.psrr_db (own)           | at least 40 dB     | -        | 41.81 (ss; 43.29 at tt)        | extracted           | met     |
| psrr_hot_low_loaded       | psrr.psrr_db (own)           | at least 40 dB     | -        | 41.85 (ss; 43.32 at tt)        | extracted           | met     |
| psrr_vrefb_hot_low        | psrr.psrr_vrefb_db (own)     | at least 40 dB     | -        | 41.70 (ss; 42.92 at tt)        | extracted           | met     |
| psrr_vrefb_hot_low_loaded | psrr.psrr_vrefb_db (own)     | at least 40 dB     | -        | 41.63 (ss; 42.56 at tt)        | extracted           | met     |
| settling_vrefb            | settle.settle_vrefb_us (own) | at most 300 us     | 196.1    | 240.9 (ss_cold)                | extracted           | met     |

The trim bench also prints the span that codes 0 and 63 reach about code 32 (-4.38% and +4.24% at
tt) and the measured step (0.1369% at tt). Its trimmed error is the worse of VREF and VREFB over
supply and temperature; VREF carries the buffer's offset, which the trim takes out of VREFB. The
model bench prints the model's untrimmed sigma beside its agreement: 0.456%, 0.470% and 0.442% at tt, ss_cold and
ff_hot, against 0.344%, 0.361% and 0.330% over the 20 transistor seeds of the trim bench. The stretch row noise_10hz
is missed by about 13 times (doc/design_review.rst finding 32), and it stays listed in
`signoff/pending`.

The ripple tail is taken from the error model, since ten seeds a corner sample only the top decile
of the ripple. The model bench predicts each of 50000 parts' ripple from its three frozen phases at
the trim tap, through the drawn ladder's response at the corner's rotation harmonics (string, trim
tree, ladder, buffer and the 2 pF load, extracted), and prints the 99.9th percentile: 1.80, 0.89 and 3.57 mV at
tt, ss_cold and ff_hot (stretch row ripple_p999 at 2 mV, missed at ff_hot). The figure reads high,
for two reasons that the records of the same run show (`make datasheet-records`). Each rotate seed
ripples 0.63 to 1.13 of the model's prediction from that seed's own frozen phases (median 0.77,
doc/records/ripple_model.txt), because the core's loop does not settle within a 10 us phase and
the frozen levels leave that out. The model's frozen-phase spread of the mirror is also 1.26, 0.92 and 1.67 times
the seeds' at tt, ss_cold and ff_hot (doc/records/ripple_spread.txt), so its leg sigma reads high
at ff_hot. The row stays in `signoff/pending` with its figure.

The DEM rows need a word. `dem.rotating_mv` is the sigma, over 30 seeds with mismatch on the mirror
alone, of the mean of the three frozen DC solutions, which the specification allows for the rotated
mean. In that mean a first-order mirror error cancels by construction, so the 0.0046 mV (ratio
0.0012) is residue of second order and does not measure the rotation itself. The rotation is
measured by the frozen_gap row: over 30 rotating transients with full mismatch the rotating mean at
the trim tap stays within 0.37 mV of the mean of the three frozen phases, so the rotating error is
at most about 0.37 mV against a frozen sigma of 3.79 mV (a ratio of about 0.1).

Eight planted faults were each caught in that run. In the reference: an off-by-one code and a swapped
sign in the trim procedure (the trim tests), the Miller capacitor's plates on X instead of the zero
resistor's far side in the amplifier's layout and schematic (phase_margin), the trim bus reversed at
the selector tree in the core (model_agreement), the sequencer written as a plain ring counter
(sequencer_bench), and the buffer's sense device taking its gate from the follower's gate in the
buffer's layout (buffer_load). In the drawn configuration, LVS caught a mirror half placed on the
wrong leg and the buffer's input pair with its gates crossed. The drawn configuration ended SIGNOFF
PASS: DRC (the kit's KLayout deck and Magic's full rules) and LVS are clean on all nine drawn cells,
and its own rows hold at every corner. The crossing runs of the core, taken before the buffer was
added, are in doc/crossings.rst; design notes 34 and 50 give the buffer's own.

The output buffer's follower faces VDD through a native cascode, whose gate is the follower's gate
shifted up, so VREFB rejects the supply tone as well as VREF does hot at the bottom of the supply
range (design note 50). Its input pair and folding sources are sized for an offset sigma of about
0.5 mV (design note 51). The larger folding sources load the mirror gates, which took the core
loop's phase margin at ff_hot to 62.3 degrees and settling at tt to 194.7 us. The buffer's new
devices changed the mismatch draws, so the seeded figures belong to a new sample.

CI time. A clean clone of 6a6939d, the head before the buffer's cascode, took 2064 s of wall time
and 222.4 CPU-minutes (user plus system) of `.ci/run` on the developers' 8-core machine on
2026-12-26, the baseline of this work. That machine ran it about 2.8 times slower than the one of
the earlier records, where nearly the same head took 745 s and 79.2 CPU-minutes. A clean clone of
5aa5a17 took 2479 s and 269.5 CPU-minutes on the same machine the same day, 1.21 of the baseline,
and gave the same figures as the run named above. `.ci/run` prints each bench's share: rotate 90.3,
startup 50.6, psrr 42.5, settle 33.0 and trim 26.8 CPU-minutes, the rest 26.3. Of the 47 added
CPU-minutes, 25.5 are the four psrr runs hot at the bottom of the supply (about 6.4 each). The rest
is spread over the transient benches (rotate from 77.6 to 90.3), which now simulate the larger
extracted buffer. A second clean clone, of 73f68f0 (documents only after 5aa5a17), gave the same
figures in 2275 s and 245.1 CPU-minutes (1.10 of the baseline, rotate 80.0), so the same work varies
by about 10% from run to run. On a 2-core machine as slow as this one, 269.5 CPU-minutes would take
over two hours, past CI's limit, and the 41 minutes on 8 cores miss the specification's aim of 30
(`signoff/pending`, ci_time).

## 4. Operation

Code k selects the tap at R_base + k R_unit of the output string, so VREF(k) = VREF(32) (1 + s (k -
32)) with a step s of 0.137%. The step constant is written by scripts/gen_rstring.py from the same
geometry as the string (tanrota/rstring.py), and the trim bench prints the step that it measures
from codes 0 and 63 beside it (0.1369% at tt, 0.1365% at ss_cold and 0.1374% at ff_hot).

The trim procedure (`python3 -m tanrota.trim RECORD`) reads a tester record of a 27 C, 1.8 V
measurement at code 32, returns the nearest code, and after a verify measurement moves one code if
the error still exceeds half a step. The record format is plain text (see tests/cases/good_w11.rec).
The measurement is taken at VREFB with the buffer on and the part rotating, through a tester
channel of 1 MOhm or more. The record states these conditions in six keys, and the procedure
refuses a record without them or with any of them otherwise.

| Key      | Required value                                                |
|----------|---------------------------------------------------------------|
| pin      | VREFB, the buffered output                                    |
| buf_en   | high, so the buffer drives VREFB                              |
| load_ohm | the tester channel's input resistance, 1 MOhm or more         |
| clock_hz | the 100 kHz rotation clock running, within 5%                 |
| rst_n    | high, so the sequencer rotates                                |
| cycles   | 1 or more, VREFB averaged over that many whole rotation cycles |

VREF is never measured or loaded directly. Its only path out is the ripple ladder and the trim tap,
an output resistance of 6.24 MOhm at tt and 27 C (7.13 MOhm at ss_cold, 5.30 MOhm at ff_hot, both at
27 C, trim bench), so a 1 GOhm meter would pull it down by about 0.6% and a 1 MOhm tester channel to
a small fraction of its value. VREFB moves by 0.004 mV under the 1 MOhm channel, and by at most
0.047 mV from no load to 100 uA (buffer_load row). The trim corrects VREFB, so VREF carries the
buffer's offset, at most 1.16 mV over every seed and corner (buffer_offset row).

A part measured frozen (RST_N low or the clock stopped) carries the mirror error of phase 0, about
3.8 mV sigma, which rotation later removes, so trimming it frozen would leave it off by that much.

RST_N low stops the rotation in phase 0. With RST_N high the sequencer leaves any state, including
all zeros, within three clock edges. A start-up circuit pulls GP low until a replica of branch A
shows a conducting PNP.

## 5. Set-up

The project needs the sign-off command `signoff` (installed on the design machines as
/usr/local/bin/signoff). Only a last line of SIGNOFF PASS from `signoff run` means signed off. It also
needs ngspice 45, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
Magic, KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3.11 with numpy, scipy and pytest
(`python3 -m pip install numpy scipy pytest`). The datasheet plots also need matplotlib.

Two commands serve for set-up:

```
make vref     # the rotating reference at typical, prints VREF (about 2 minutes)
make test     # tests of the trim procedure, the model, the measurements and the readers
```

`make netlists` rebuilds the generated netlists (sequencer, trim tree, resistor string and the trim
step), `make layout` draws every analog cell into build/layout (one Magic script a cell in
scripts/layout/, beside the helpers they share), `make models` writes the simulated cells with the
corrected resistor (section 6), taking the drawn cells that hold it from their extractions, `make flow` takes
the sequencer through the OpenROAD flow into build/flow, and `make signoff` runs the whole sign-off
of both configurations. `.ci/run` runs the build, the tests and the sign-off on a clean clone.

The longer records run outside CI, and their results are committed: `make tc1`, `make crossings`
(doc/crossings.rst), `make startup-slow` (doc/startup_slow.rst), `make noise-spectrum`
(doc/noise_spectrum.txt) and `make model-records` (the trim transfer of all 64 codes and the yield
against the trim limit from the error model, doc/records/model_*.txt). `make datasheet-records`
takes the datasheet's curves from a whole sign-off run into doc/records, and `make datasheet` plots
them (doc/datasheet.rst).

## 6. Limitations

ngspice ignores the temperature coefficient of the body of res_xhigh_po, because the kit writes
that body as a voltage-dependent expression resistor, and ngspice turns such a resistor into a
behavioural source that drops the tc1 and tc2 of its model. This is a known inconsistency between
the kit's model and ngspice. On silicon the body moves by about -2.47e-3/K, so every run of this
project simulates the resistor with the kit's own coefficients restored. `make models`
(scripts/make_models.py) reads the kit's res_xhigh_po at build time, renames it
tanrota_res_xhigh_po_tc and moves the body's tc1 and tc2 onto the body's instance line, where ngspice
applies them. The cells that hold the resistor (string, amplifier, start-up, filter) are drawn, so
`make models` takes each one's extraction from `signoff extract` and writes a copy in build/sim
whose resistors name the corrected device at their drawn width; the reference simulates that copy,
while ip/ keeps the kit's name for LVS. tests/test_resistor.py checks the
corrected resistor against the kit's coefficients at -40, 27 and 105 C and shows the kit's device
flat in ngspice. For the record, `make tc1` gives the untrimmed box TC of the present core at tt as
9.2 ppm/C with the coefficient and 72.8 ppm/C with the kit's device as ngspice runs it. The ladder
alone settles in 175.4 us at -40 C with it (153.6 us without) and attenuates 33 kHz by 22.1 dB at
105 C with it (24.7 dB without). Those figures come from `make tc1` on 2026-12-25.

The drawn cells are checked by DRC and LVS, which do not check placement order. A mirror row
placed out of common-centroid order, with every device still on its own leg, would pass both and
every row. The orders D 0u 1u 2u 2u 1u 0u D and D 0l 1l 2l 2l 1l 0l D of the two mirror rows, and
the unit orders of the resistor string and the amplifier's quads, are set in their scripts in
scripts/layout/ and were read there, not checked by a tool. A slip that puts a device or unit on
the wrong net or leg changes the netlist, which LVS refuses.

The configuration of the drawn cells (`signoff/tanrota_drawn.toml`, kind analog) simulates
signoff's own extraction, which names the kit's res_xhigh_po with its body TC lost. Its rows on
cells that hold that resistor are therefore ratios of like resistors (the string), figures that
the resistors do not set (the amplifier's DC gain, where they carry no current, and the start-up's
pull-down current before release), or taken at 27 C alone, where the kit's device equals the
corrected copy (the filter's attenuation). The reference configuration simulates the same
extractions with the TC restored, at every temperature.

The noise figures are estimates from `.noise` of the core held in each frozen phase, because
ngspice has no periodic noise analysis and its devices are silent in transient. The kit's poly
resistor bodies are also silent in `.noise`, so the noise bench simulates a copy whose body makes
its thermal noise (design note 29). The estimate at 10 Hz misses the stretch row by about 13 times,
mostly from flicker of the PNP array's base current and of the amplifier's input pair.

The OpenROAD flow synthesises the sequencer again and adds clock-tree buffers, so the routed
netlist is timed but not simulated. The analog benches simulate the project's own synthesis
(ip/tanrota_sequencer.spice), which the sequencer testbench checks.

Rows that are not yet met, and benches and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The design review of the plan and the notes on design
failures are in doc/design_review.rst and doc/design_notes.rst.
