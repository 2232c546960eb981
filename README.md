# Tanrota

Tanrota is a trimmed 0.900 V current-mode bandgap reference for the SKY130 process. It biases the
DACs of an optical-link transceiver and drives a 2 pF gate load with no DC current, from 1.62 to
1.98 V and -40 to 105 C. A Banba cell sums a PTAT and a CTAT current in three equal PMOS mirror
legs. Two legs feed the PNP branches A and B and the third feeds the tapped output resistor. A
one-hot sequencer rotates the three legs through the three positions on every rising clock edge
(dynamic element matching), so the mirror mismatch averages out and a single trim at 27 C holds
the output. A 6-bit code selects one of 64 taps of the output resistor, and a two-section RC ladder
removes the rotation ripple.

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
            tanrota_rstring (R3 base + 64 units) ── tanrota_trim (TRIM) ── tanrota_filter ── VREF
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

## 3. Results

The table lists every row of the locked limits. Typical is the nominal run at tt (1.8 V, 27 C,
no mismatch). Worst is the worst value over the row's corners and mismatch seeds. Every figure comes
from the schematic (transistor level, estimated wire loads), since no block is drawn yet. All figures
are from `.ci/run` on a clean clone of main on 2026-12-25 (`signoff run signoff/tanrota.toml`,
report in build/signoff/tanrota/report.json), except where the table names another run.

| Row                | Figure                  | Limit            | Typical   | Worst                      | Status  |
|--------------------|-------------------------|------------------|-----------|----------------------------|---------|
| trimmed_error      | trim.error_pct          | at most 1.0 %    | 0.324     | 0.488 (tt, seed 10)        | met     |
| tc_box             | trim.tc_ppm             | at most 50 ppm/C | 18.3      | 19.0 (ss_cold)             | met     |
| ripple             | rotate.ripple_mv        | at most 2.0 mV   | 0.010     | 0.926 (ff_hot, seed 7)     | met     |
| psrr_10k           | psrr.psrr_db            | at least 40 dB   | 49.9      | 47.1 (ff_hot)              | met     |
| settling           | settle.settle_us        | at most 300 us   | 204       | 251 (ss_cold)              | met     |
| supply_current     | rotate.idd_ua           | at most 16 uA    | 12.05     | tt only                    | met     |
| function_typical   | rotate.vref_v           | 0.864 to 0.936 V | 0.9011    | tt only                    | met     |
| function           | rotate.vref_v           | 0.864 to 0.936 V | 0.9011    | 0.8984 (ff_hot)            | met     |
| phase_margin       | stab.pm_deg             | at least 50 deg  | 70 (1)    | not yet measured           | pending |
| startup            | startup.vref_v          | 0.85 to 0.95 V   | none      | not yet measured           | pending |
| dem_sigma_frozen   | dem.frozen_mv           | stretch, sigma   | 4.65      | 30 seeds at tt             | printed |
| dem_sigma_rotating | dem.rotating_mv         | stretch, sigma   | 0.0058    | 30 seeds at tt             | printed |
| dem_sigma_ratio    | goal, rotating / frozen | at most 0.3      | 0.0013    | 30 seeds at tt             | met     |
| model_agreement    | model.agreement_mv      | at most 2.0 mV   | none      | not yet measured           | pending |
| sequencer_bench    | sequencer.errors        | at most 0        | none      | not yet measured           | pending |
| sequencer_reset    | sequencer.unknown_bits  | at most 0        | none      | not yet measured           | pending |
| flow_violations    | flow.violations         | at most 0        | none      | not yet measured           | pending |
| setup_slack        | flow.setup_slack_ns     | at least 0 ns    | none      | not yet measured           | pending |
| hold_slack         | flow.hold_slack_ns      | at least 0 ns    | none      | not yet measured           | pending |
| untrimmed_error    | trim.untrimmed_pct      | stretch          | 0.131     | -1.30 to +0.68 (60 runs)   | printed |
| noise_10hz         | noise.vn_10hz_uv        | stretch, 1 uV/rtHz | none    | not yet measured           | pending |
| model_yield        | model.yield_pct         | stretch, 99 %    | none      | not yet measured           | pending |

(1) Not a sign-off figure. Loop gain of tanrota_core in frozen phase 0 at tt, broken at the mirror
gates with the amplifier loaded by a replica of the mirror, run by hand on 2026-12-25: 70 degrees at
87 kHz.

The rotated mean is held by the dem bench as the mean of the three frozen phases, which removes the
mirror mismatch almost exactly, so the ratio is far below 0.3. The trim bench also prints the code and
the span that codes 0 and 63 reach about code 32 (-4.66% and +4.51% at tt). The whole of `.ci/run`
took 1772 s (about 30 minutes) on 8 cores.

## 4. Operation

Code k selects the tap at R_base + k R_unit of the output string, so VREF(k) = VREF(32) (1 + s (k -
32)) with a step s of 0.1456%. The trim procedure (`python3 -m tanrota.trim RECORD`) reads a tester
record of a 27 C, 1.8 V measurement at code 32, returns the nearest code, and after a verify
measurement moves one code if the error still exceeds half a step. The record format is plain text
(see tests/cases/good_w07.rec).

RST_N low stops the rotation in phase 0. With RST_N high the sequencer leaves any state, including
all zeros, within three clock edges. A start-up circuit pulls GP low until a replica of branch A
shows a conducting PNP.

## 5. Set-up

The project needs the sign-off command `signoff` (installed on the design machines as
/usr/local/bin/signoff). Only a last line of SIGNOFF PASS from `signoff run` means signed off. It also
needs ngspice 45, Yosys, the SKY130 kit under `$PDK_ROOT` and Python 3.11 with numpy, scipy and
pytest (`python3 -m pip install numpy scipy pytest`).

Two commands serve for set-up:

```
make vref     # the rotating reference at typical, prints VREF (about 4 minutes)
make test     # tests of the trim procedure and of the measurements
```

`make netlists` rebuilds the generated netlists (sequencer, trim tree, resistor string),
`make signoff` runs the whole sign-off, and `make tc1` runs the check of section 6. `.ci/run` runs
all of it on a clean clone.

## 6. Limitations

ngspice ignores the temperature coefficient of the body of res_xhigh_po, because the kit writes
that body as a voltage-dependent expression resistor. Every figure in section 3 lacks it. The check
`make tc1` (scripts/tc1_check.py) applies the kit's tc1 and tc2 to every such resistor and shows the
effect. At tt it gives a box TC of 75.1 ppm/C against 16.1 ppm/C without the coefficient, so the trimmed TC would miss the specification's 50 ppm/C. The ladder alone then settles in 212 us at -40 C (185 us without) and attenuates 33 kHz by 25.1 dB at 105 C (27.8 dB without). This stays open in `signoff/pending`.

Rows that are not yet met, and benches and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints. The design review of the plan and the notes on design
failures are in doc/design_review.rst and doc/design_notes.rst.
