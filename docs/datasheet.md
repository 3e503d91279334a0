# tobulkldo datasheet

## Electrical characteristics: the specification's rows

| figure | limit | extracted: tt / ss_cold / ff_hot | status |
|---|---|---|---|
| trimmed error, 0 to 5 mA, 8 mismatch samples (worst), % | <= 2 % | 0.40 / 0.41 / 0.32 | met |
| line: VOUT at 1.6 V against 1.8 V, 5 mA, EN held steady (3), % | <= 2 % | 0.047 / 0.035 / 0.026 | met |
| undershoot, 50 uA to 5 mA in 1 us, mV | <= 150 mV (stretch 100) | 20.5 / 17.6 / 26.8 | met, stretch met |
| settling to 1 % from the step's start, us | <= 2 us | 0.087 / 0.049 / 0.123 | met |
| well forward bias during the step, mV | <= 350 mV | 55 / 60 / 47 | met |
| phase margin, no load, deg | >= 45 deg | 57.3 / 61.4 / 53.1 | met (1) |
| phase margin, 50 uA, deg | >= 45 deg | 71.5 / 75.6 / 67.1 | met |
| phase margin, 5 mA, deg | >= 45 deg | 80.1 / 84.2 / 76.8 | met |
| PSRR at 10 kHz, 5 mA, EN held steady (3), dB | >= 40 dB | 54.3 / 56.8 / 61.2 | met |
| quiescent current, no load (tt only), uA | <= 160 uA | 133.1 / - / - | met (2) |
| comparator offset sigma, 30 mismatch samples, mV | <= 2 mV | 0.93 / 0.97 / 0.95 | met |
| SAR self-checking bench around the model: failures | 0 | 0 (22 cases) | met |
| Icarus reset test: X or Z output bits after reset | 0 | 0 | met |
| OpenROAD flow: route DRC and antenna violations | 0 | 0 | met |
| OpenROAD flow: worst setup slack, slow and fast corners, 5 % derate | >= 0 | 77.43 ns | met |
| OpenROAD flow: worst hold slack, slow and fast corners, 5 % derate | >= 0 | 0.134 ns | met |
| model's undershoot against the transistors' (tt) | <= 15 % | 4.71 % (19.54 against 20.50 mV) | met |

Runs (2026-12-26):
- **extracted**: `signoff run signoff/tobulkldo.toml`, as `make test` calls it, on a copy of the previous release's files (its netlists' comments edited after it; this release changes ldo_core's sense-line ports and the model's defaults) (8 jobs on 8 cores): all seven analog blocks simulated from their extracted layouts (capacitance only), the floorplan's wire loads on the nets between them; rows 1580 s, planted faults 379 s, 7 of 7 caught. The schematic run of the release of the kept trim (every block from its netlist) was not repeated since.
- **block runs**: `signoff run signoff/CELL.toml` of each drawn block (its own row, DRC, LVS), the same day on the same copy.
- **clean-clone CI**, `.ci/run` of commit 3a7fb0a on a clean clone (empty HOME, 8 cores): green; SIGNOFF OPEN in tobulkldo, main_amp and load_cap (all that failed on the pending list: bulk_step_gain, main_amp_gain, load_cap), SIGNOFF PASS in the other five; `make test` 3369 s: tobulkldo 2642 s (rows 2152 s, planted faults 489 s, 7 of 7 caught), trim_comp 461 s, main_amp 189 s, the other five 5 to 19 s each; every value of the rows printed here equals the extracted run's to the digits printed (read row by row from its values.csv), and the two rows new in this release, model_defaults_settled and wiring_levels, are its figures.
- **model** and **flow**: the model bench (benches/model.py; model/ldo_model.sv fitted from block runs at tt, in Icarus) and the OpenROAD flow bench (logic/flow/flow.sh) of the extracted run.

(1) Every margin is met, over the span and under mismatch too. Each loop's least margin at the three corners,
over VIN 1.6, 1.7 and 1.8 V and 0, 27 and 85 C inside each corner (where it is least), in 8 fixed-seed mismatch
samples at each corner, and in 8 samples at the span's least point (rows pm_span, pm_mismatch, pm_mismatch_span,
pm_gate_span, pm_gate_mismatch, pm_gate_mismatch_span; each at least 45 deg, aim 50), extracted run, deg:

| margin | at the corner: tt / ss_cold / ff_hot | least over the span (where) | least of 8 mismatch samples: tt / ss_cold / ff_hot | 8 samples at the span's least point |
|---|---|---|---|---|
| divider loop, least of 0, 50 uA and 5 mA (pm_no_load is its no-load point) | 57.3 / 61.4 / 53.1 (no load) | 57.0 (85 C, 1.8 V) / 61.0 (85 C, 1.8 V) / 52.6 (0 C, 1.6 V) | 53.3 / 56.9 / 50.5 | - / - / 48.6 to 59.4 |
| gate loop, least of seven loads (pm_gate_min) | 49.1 / 50.9 / 49.4 | 48.5 (0 C, 1.8 V) / 46.8 (0 C, 1.8 V) / 49.4 (85 C, 1.8 V) | 47.2 / 47.3 / 46.7 | - / 46.2 to 47.1 / - |

(2) The iq bench leaves the trim logic out. Its leakage at its fast, hot Liberty corner (ff_100C_1v95) is
0.757 uA (flow bench, sar_leak_ff_ua); counted at that figure, the no-load total is 133.8 / 129.2 / 138.6 uA
at tt / ss_cold / ff_hot (137.8 + 0.76 = 138.6 uA at ff_hot), under iq_corners' 140 uA.

(3) The psrr and line benches hold EN on a steady source at the corner's VIN (1.8 V at tt and ff_hot, 1.6 V at
ss_cold) while VIN carries the ripple or is swept. EN is VIN logic, and in use it follows VIN; with EN at VIN
the fast, hot corner rejects less ripple and line change: at ff_hot, 5 mA, PSRR reads 53.5 dB at 1 and 10 kHz
and 55.0 dB at 100 kHz (53.4 dB at 10 kHz with bulk_amp off), against 61.2 dB with EN steady, and line 0.046 %
(2.75 mV/V) against 0.026 % (1.6 mV/V). tt and ss_cold move by under 0.3 dB and 0.001 %, psrr_span's least
(44.9 dB, ss at 1.6 V and 27 C) is unchanged, and every row holds (scratch runs of 2026-12-26: `signoff sim`
of the psrr and line benches at the three corners, extracted, on a copy whose two decks tie EN to VIN).

Capacitor-less 1.2 V, 5 mA low-dropout regulator with bulk modulation, on SKY130 (sky130A), for the core
supply of a wireless biomedical implant SoC. A folded-cascode main amplifier drives the gate of a PMOS
pass device; a fast preamplifier with a current-steering stage drives the pass device's own n-well;
the steering stage is also the well clamp; a 5-bit successive-approximation trim with a StrongARM
comparator removes the offset at production test, and the code it finds, stored by the SoC, is kept
through every EN cycle. A current limit on a sense finger of the pass device holds a short on VOUT at 11.0
to 14.9 mA (short bench). The 50 pF load capacitor is on chip. All seven analog blocks are drawn.

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.8 V,
85 C, resistors and capacitors low). VIN is the corner's supply. The span rows also run VIN 1.6, 1.7 and
1.8 V and 0, 27 and 85 C inside each corner's process, resistors and capacitors. Where a row runs
mismatch samples, the cell gives what the row judges (the worst sample, a sigma or a spread). A dash means
not run at that corner (the row names fewer corners). The logic rows run once, at no corner: the SAR
bench and the reset test in Icarus, the flow at its own slow (ss_100C_1v60) and fast (ff_n40C_1v95)
Liberty corners.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.8 V | rectifier output; also supplies the comparator and the trim logic |
| VSS | ground | 0 V | substrate ground |
| VOUT | output | 1.2 V | regulated output, 0 to 5 mA; the 50 pF load capacitor is inside |
| VREF | input | 0.6 V | reference, from outside; draws no DC current |
| IBIAS | input | 2 uA | bias current into a diode nfet (counted in the quiescent current) |
| EN | input | VIN logic | 0: pass gate to VIN, well to VIN, amplifier currents off, trim search reset (the stored code's path is not) |
| BULK_EN | input | VIN logic | 0: bulk_amp off, well tied to VIN (a conventional LDO with the same pass device) |
| TRIM[4:0] | input | VIN logic | divider tap, 16 nominal; VOUT = 1.2 V x (1 + (code - 16) x 0.25 %); driven by trim_sar's trim output: the search's code in production test, the stored code in mission mode |
| VTARGET | input | 1.2 V | tester pad, forced during trim only |
| STROBE | input | VIN logic | comparator clock, one pulse a decision (from trim_sar) |
| CMP_OUT | output | VIN logic | latched decision, 1 when VOUT > VTARGET |
| CMP_RST | input | VIN logic | forces the comparator's hold latch and CMP_OUT low (EN low or trim_sar in reset) |

trim_sar (logic/trim_sar.sv), its pins:

| pin | direction | function |
|---|---|---|
| clk | input | the tester's 1 MHz trim clock; may stop in mission mode |
| rst_n | input | 0: resets the search (asynchronous assertion, release one clock edge after rst_n and en are both high): result 16, strobe 0, done 0; never the stored code's path |
| en | input | the regulator's EN: 0 resets the search as rst_n does, so a search that EN cuts leaves no done and no result; never the stored code's path |
| start | input | a rising edge (low at one clock edge, high at the next, with rst_n and en high) starts a search of five trials, MSB first, each held 5 clocks before its strobe; also restarts one in progress |
| cmp | input | CMP_OUT, sampled at the clock edge that ends each strobe |
| sel | input, static | 1 (production test): TRIM = result, the search's code; 0 (mission mode): TRIM = stored. Combinational: no reset, EN or clock reaches it. Change it only with the search idle (done high, or in reset) |
| stored[4:0] | input, static | the code the SoC supplies from its fuses or non-volatile memory (16 for a part never trimmed) |
| trim[4:0] | output | TRIM, the divider's code: sel ? result : stored |
| result[4:0] | output | the search's code, 16 in reset; once done is high, the code for the tester to read and write into the SoC's store |
| strobe | output | STROBE, one clock high a trial |
| done | output | rises 30 clocks after the start edge with the fifth decision; holds until the next reset or start |

Production test: sel 1, EN high, start a search, wait for done, read result and store it. In the field:
sel 0 with the stored code on stored[4:0]; EN cycles and resets leave TRIM on the stored code (row
trim_kept_shift).

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VIN | 1.6 V | 1.8 V | 1.8 V |
| temperature | 0 C | 27 C | 85 C |
| load current | 0 | | 5 mA |
| VREF | | 0.6 V (ideal) | |
| IBIAS | | 2 uA | |
| trim clock | | 1 MHz | |

The reference, the bias current and the clock come from outside; error figures exclude the
reference's own error.

## Over the operating range

The rows above are judged at the three corners. These rows (the project's) hold the main figures between
them: the span rows run, inside each corner's process, resistors and capacitors, VIN 1.6, 1.7 and 1.8 V and
0, 27 and 85 C, and give the least figure with the point where it fell; the mismatch rows run 8 fixed-seed
samples (30 for PSRR) and give the least to the largest. Extracted run.

| figure | limit | extracted: tt / ss_cold / ff_hot | status |
|---|---|---|---|
| PSRR at 10 kHz, 5 mA, least over the span (psrr_span) | >= 40 dB (aim 43) | 46.0 (1.6 V, 0 C) / 44.9 (1.6 V, 27 C) / 47.4 (1.6 V, 0 C) dB | met |
| PSRR at 10 kHz, 5 mA, 1.6 V, 0 C, 30 mismatch samples at tt (psrr_mismatch) | >= 40 dB | 42.7 to 49.9 dB | met |
| phase margin at the divider, least over 0, 50 uA and 5 mA and the span (pm_span) | >= 45 deg | 57.0 (1.8 V, 85 C) / 61.0 (1.8 V, 85 C) / 52.6 (1.6 V, 0 C) deg | met |
| the same at the corner, 8 mismatch samples (pm_mismatch) | >= 45 deg | 53.3 to 63.6 / 56.9 to 69.5 / 50.5 to 56.3 deg | met |
| the same at pm_span's least point (ff, 1.6 V, 0 C), 8 samples (pm_mismatch_span) | >= 45 deg | - / - / 48.6 to 59.4 deg | met |
| margin at no load with the loop broken at the pass gate (pm_gate_0) | >= 45 deg | 51.3 / 51.9 / 49.4 deg | met |
| the same at 5 mA (pm_gate_5m) | >= 45 deg | 49.1 / 52.1 / 52.2 deg | met |
| the same, least over 0, 0.05, 0.2, 0.5, 1, 2 and 5 mA (pm_gate_min) | >= 45 deg | 49.1 / 50.9 / 49.4 deg | met |
| pm_gate_min's least over the span (pm_gate_span) | >= 45 deg | 48.5 (1.8 V, 0 C) / 46.8 (1.8 V, 0 C) / 49.4 (1.8 V, 85 C) deg | met |
| pm_gate_min, 8 mismatch samples (pm_gate_mismatch) | >= 45 deg | 47.2 to 49.3 / 47.3 to 51.0 / 46.7 to 51.7 deg | met |
| the same at pm_gate_span's least point (ss, 1.8 V, 0 C), 8 samples (pm_gate_mismatch_span) | >= 45 deg | - / 46.2 to 47.1 / - deg | met |
| no-load quiescent current (iq_corners) | <= 140 uA | 133.1 / 128.5 / 137.8 uA | met (2) |
| the same against the review paper's 99 uA (iq_aim, stretch, gating nothing) | <= 99 uA | 133.1 / 128.5 / 137.8 uA | stretch, not met |

PSRR is least at VIN 1.6 V, where the pass device has the least headroom (VSD 0.40 V against a vdsat of
0.33 V at tt, 5 mA: the design review of the drawn core). At ss_cold (1.6 V, 0 C) it reads 56.8 dB with
bulk_amp on and 42.2 dB with it off, so there the well path carries about 15 dB of it; at 1.6 V and 27 C in
the same process, the span's least point, 44.9 against 44.3 dB (psrr bench). main_amp's sixteen sink units
(DC gain 52.7 dB at tt, main_amp's block run) and its tail at L 4 um carry the row over the span (design notes,
Over the operating range, with the currents as designed). The thinnest margin is the gate loop's under
mismatch: 46.2 deg at ss, VIN 1.8 V, 0 C, at no load (pm_gate_mismatch_span), under the 50 deg aim.

## Current limit and short circuit

The sense finger in pass_array (1 um of the pass device's 240 um, same L, gate, source and well) carries
about 1/240 of the pass current; above a threshold set by sixteen nfet 4/1 units on the bias line, its excess
is mirrored at unit gain into the gate (OUT), towards VIN, and, through XMLT, cuts main_amp's tail, whose
imbalance in a short would otherwise hold the gate down. It costs no current at no load (the replica diode
takes the minimum load's 20 uA) and 22.6 to 27.9 uA from VIN at 5 mA (vload bench). C_W (14 x 14 um MIM)
from VIN to the well holds the well at fast VOUT edges, and the floor servo is held off while FB is far below
VREF. Extracted run.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| load at which VOUT is 2 % low (limit_onset) | >= 7.5 mA | 10.41 mA | 10.98 mA | 8.85 mA | vload |
| current into 1 Ohm, DC | | 13.02 mA | 14.64 mA | 10.89 mA | vload |
| 1 Ohm for 20 us, mean VIN current over its last 10 us, worse of 50 uA and 5 mA before it (short_current) | <= 20 mA | 13.16 mA | 14.90 mA | 11.04 mA | short |
| largest VIN current from 1 us after the short begins until it opens, the worse load (short_imax_late) | <= 20 mA | 13.16 mA | 14.91 mA | 11.10 mA | short |
| peak VIN current as the short closes (10 ns edge), 5 mA before it | | 55.2 mA | 43.7 mA | 58.9 mA | short |
| the gate through the short, 5 mA before it | | 0.50 V | 0.17 V | 0.64 V | short |
| the gate's least value at the short's edge; its time below 0 V (each the worse load) | | -0.36 V; 10.4 ns | -0.41 V; 13.5 ns | -0.31 V; 8.3 ns | short |
| largest VIN - WELL at any instant, edges included (short_fwd) | <= 350 mV | 207 mV | 306 mV | 206 mV | short |
| VOUT's largest value after the short opens (short_peak) | <= 1.44 V | 1.211 V | 1.200 V | 1.212 V | short |
| from the opening until VOUT stays within 1 % (short_recovery) | <= 2 us | 0.42 us | 0.47 us | 0.81 us | short |
| the limit's own loop: shorted / compliant load at 1.25 x the onset; the smaller (pm_limit) | >= 45 deg | 61.4 / 50.8; 50.8 deg | 53.5 / 88.9; 53.5 deg | 59.2 / 60.0; 59.2 deg | limitloop |

The limit is in control at every corner: through a short the gate sits off its floor at 0.50 / 0.17 /
0.64 V (tt / ss_cold / ff_hot), and the limit's own loop with VOUT shorted crosses unity at 11.0 / 3.5 /
11.3 MHz (limitloop bench), so the limit, not the pass device's own strength, sets the current. At the
short's edge VOUT pulls the gate through CC below VSS (table): that forward-biases the gate node's one n+
junction, XM8's drain in the p-substrate, by at most 0.41 V for at most 13.5 ns, under a junction's turn-on;
the pass gate itself is poly over oxide and takes no current (design notes, Margin wherever the regulator runs).

## Output error: untrimmed, trimmed and kept

Extracted run.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| untrimmed error at code 16, 2.5 mA, 30 mismatch samples: mean | -0.13 % | - | - | park (row untrimmed_mean, limit +-0.5 %) |
| the same: mean - 3 sigma to mean + 3 sigma | -1.98 to +1.73 % | - | - | park (row untrimmed_3sigma, limit 2.5 %) |
| untrimmed error, the trim bench's 8 samples, least to largest (absolute) | 0.15 to 1.38 % | 0.14 to 1.39 % | 0.03 to 1.49 % | trim |
| trim codes that the SAR left, 8 samples | 14 to 21 | 14 to 22 | 15 to 22 | trim |
| trimmed error over 2.5 mA, 5 mA and no load, worst of 8 samples | 0.40 % | 0.41 % | 0.32 % | trim (locked row) |
| after the code is stored, selected, and EN is low for 10 us under 2.5 mA: the same, worst of 8 samples (trim_kept, limit 2 %) | 0.40 % | 0.41 % | 0.32 % | trim |
| VOUT's largest change through that EN cycle, no mismatch (trim_kept_shift, limit 0.1 %) | 0.0005 % | 0.0009 % | 0.0000 % | trim |
| trimmed at 27 C, held, read at 0 and 85 C, worst of 8 samples | 0.43 % | - | - | trim's post step (row trim_drift, limit 2 %) |
| no mismatch, trimmed by its own SAR | 0.22 % (code 16) | 0.25 % (code 16) | 0.16 % (code 17) | trim (row whole_tt at tt) |

The trim span is -3.95 % to +3.76 % in steps of 0.237 to 0.260 % (divider bench, every corner). The
residual after trim is one step at most (the SAR lands on the side below the target), plus the
comparator's offset and the load regulation about the 2.5 mA trim load. In every sample at every corner the
code after the EN cycle equals the search's result: the stored code's path has no reset, clock or EN in it.

## What bulk modulation buys here

The same pass device with BULK_EN low (bulk_amp off, its well tied to VIN) is a conventional LDO.
Extracted run; cells read bulk_amp on / off.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us | 20.5 / 21.5 mV | 17.6 / 18.6 mV | 26.8 / 27.8 mV | step |
| settling to 1 %, 1 us edges | 0.087 / 0.091 us | 0.049 / 0.061 us | 0.123 / 0.121 us | step |
| undershoot, 50 uA to 5 mA in 100 ns | 66.8 / 68.3 mV | 58.3 / 59.8 mV | 84.6 / 86.0 mV | fast |
| settling to 1 %, 100 ns edges | 0.140 / 0.132 us | 0.143 / 0.135 us | 0.141 / 0.135 us | fast |
| largest load within 2 % of the no-load VOUT at VIN 1.6 V | - | 11.21 / 9.82 mA (1.142 x) | - | drive |
| PSRR at 10 kHz, 5 mA, EN held steady (3) | 54.3 / 54.2 dB | 56.8 / 42.2 dB | 61.2 / 61.1 dB | psrr |
| quiescent current, no load | 133.1 / 102.0 uA | 128.5 / 99.3 uA | 137.8 / 105.4 uA | iq |
| area | bulk_amp 14550 um2 of 83182 um2 of drawn blocks | | | layout |

On a load step bulk modulation buys little: with cascode compensation the gate follows VOUT through CC at
about 4.4 to 5.0 V/V (the model bench's fit) within a few nanoseconds, while the well path's gain from FB is
about 3 V/V and its effect on the pass current is scaled by gmb/gm (0.28 V of threshold per volt of well bias
in the model's fit); the 100 ns step's undershoot moves by under 3 % (row bulk_step_gain, not met, Open
items). Where it earns its place is the slow, cold, low-VIN corner: with the gate at its floor the floor
servo forward-biases the well (218 mV in the drive bench), so the same pass device carries 1.142 times the
load within 2 %, and PSRR at 10 kHz and 5 mA is 56.8 dB where the conventional LDO gives 42.2 dB. The
headroom that runs short at low VIN is the pass device's: at VIN 1.6 V and 5 mA its VSD is about 0.40 V
against a vdsat of 0.33 V (the design review of the drawn core, at tt), and a forward-biased well lowers its
threshold. Its price is 31.4 uA of quiescent current at tt (bulk_amp's share, iq bench) and 14550 um2.

## Plots

Drawn by the scripts in docs/plots/ (`make plots`) from the extracted run's output
(build/signoff/tobulkldo/spec), but docs/img/trim.png, drawn from the clean-clone CI run's (the SAR bench
around the model with this release's defaults); `make test` draws them again from its own run into
build/plots/.

- Load step, 50 uA to 5 mA in 1 us, bulk_amp on and off, three corners: docs/img/step.png
  (docs/plots/plot_step.py).
- The same step in 100 ns: docs/img/fast.png (docs/plots/plot_step.py --bench fast).
- Loop gain and phase at 0, 50 uA and 5 mA, loop broken at the divider, tt: docs/img/loop.png
  (docs/plots/plot_loop.py).
- PSRR against frequency at 5 mA, bulk_amp on and off, tt: docs/img/psrr.png (docs/plots/plot_psrr.py).
- The model's load step against the transistors', tt: docs/img/model_step.png (docs/plots/plot_model.py).
- VOUT and VIN - WELL against load from no load through the current limit to a 1 Ohm short, three corners,
  DC: docs/img/vload.png (docs/plots/plot_vload.py, from the vload bench).
- Trim codes against VTARGET: the code the SAR finds against the trim that the target asks, 16 searches of
  the SAR bench around the model, beside the trim law's ideal code: docs/img/trim.png
  (docs/plots/plot_trim.py, from the sar bench).
- The floorplan of the seven drawn blocks: docs/img/floorplan.png (docs/plots/floorplan.py, from
  build/layout/CELL.gds); the layouts: layout/CELL.png (layout/png.py).

![load step](img/step.png)
![loop gain](img/loop.png)
![PSRR](img/psrr.png)
![VOUT against load](img/vload.png)
![trim codes against VTARGET](img/trim.png)
![model against transistors](img/model_step.png)
![floorplan](img/floorplan.png)

## Other figures (extracted run; printed by the benches, most with no row)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed error, the trim bench's 8 samples (least to largest), % | 0.15 to 1.38 | 0.14 to 1.39 | 0.03 to 1.49 |
| trim codes reached and kept through the EN cycle, 8 samples (no mismatch) | 14 to 21 (16) | 14 to 22 (16) | 15 to 22 (17) |
| quiescent current's shares: main_amp from VIN, minimum load, bulk_amp, bias (with the bench's 2 uA), divider, uA | 62.7, 19.7, 31.4, 6.4, 12.3 | 62.1, 19.4, 29.4, 6.1, 11.1 | 63.3, 20.1, 33.0, 6.6, 14.0 |
| quiescent current with bulk_amp off, uA | 102.0 | 99.3 | 105.4 |
| loop crossover, no load / 5 mA, MHz | 2.59 / 2.57 | 2.57 / 2.43 | 2.46 / 2.49 |
| gain margin, no load / 50 uA / 5 mA, dB | 21.6 / 21.4 / 30.9 | 20.7 / 20.4 / 31.8 | 17.9 / 22.1 / 32.8 |
| FB against VOUT (divider bench, 0.5 pF on FB, code 16): phase at 2 MHz, deg; gain at 6 MHz over DC | -5.2; 0.85 | -4.1; 0.87 | -5.6; 0.84 |
| gate path alone: loop gain at 10 kHz, 5 mA, dB | 48.3 | 47.4 | 48.2 |
| PSRR at 10 kHz, 5 mA, bulk_amp off, EN held steady (3), dB | 54.2 | 42.2 | 61.1 |
| gate slew during the step, V/us | 3.0 | 2.8 | 3.4 |
| overshoot at the 5 mA to 50 uA release, mV | 25.1 | 22.5 | 31.9 |
| quiescent well forward bias (clamp bench, FB = VREF), mV | 27 | 29 | 24 |
| well gain from FB, V/V; its high-pass corner, kHz; its pole, MHz (clamp bench) | 2.8; 39; 9.4 | 3.6; 10; 8.4 | 1.7; 83; 10.9 |
| well forward bias with the gate at its floor (clamp bench), mV | 201 | 218 | 179 |
| start-up at 50 uA, 50 us VIN ramp (startup bench): EN to VOUT within 1 %, us; its overshoot, mV | 2.52; 49 | 2.72; 37 | 2.26; 58 |
| 1 us step, bulk_amp on / off: undershoot, mV | 20.5 / 21.5 | 17.6 / 18.6 | 26.8 / 27.8 |
| 1 us step, bulk_amp on / off: settling to 1 %, us | 0.087 / 0.091 | 0.049 / 0.061 | 0.123 / 0.121 |
| 100 ns step, bulk_amp on / off: undershoot, mV | 66.8 / 68.3 | 58.3 / 59.8 | 84.6 / 86.0 |
| 100 ns step: largest well forward bias, mV | 127 | 142 | 98 |
| output impedance at 5 mA: peak over the bare 50 pF, dB (near, MHz) | 2.8 (126) | 1.6 (119) | 3.4 (126) |
| BULK_EN toggled under 5 mA: VOUT dip, mV | 27.7 | 34.8 | 35.8 |
| short, 1 Ohm for 20 us: peak VIN current, mA (50 uA / 5 mA before it) | 53.1 / 55.2 | 40.1 / 43.7 | 55.8 / 58.9 |
| short: the gate's least value, V; time below 0 V, ns (the worse load) | -0.36; 10.4 | -0.41; 13.5 | -0.31; 8.3 |
| short: the gate through it, V; sense current, uA; load-to-sense ratio (5 mA before it) | 0.50; 48.0; 271 | 0.17; 48.3; 305 | 0.64; 46.7; 233 |
| vload bench: current into 1 Ohm, mA; sense current at no load / 5 mA, uA | 13.02; 0.48 / 24.7 | 14.64; 0.37 / 22.6 | 10.89; 0.80 / 27.9 |
| limitloop bench: shorted / compliant margin, deg; onset used, mA | 61.4 / 50.8; 10.41 | 53.5 / 88.9; 10.98 | 59.2 / 60.0; 8.85 |
| VOUT at 5 mA, code 16, no mismatch (step bench), V | 1.1973 | 1.1970 | 1.1959 |
| line regulation at 5 mA, EN held steady (3), mV/V | 2.8 | 2.1 | 1.6 |
| PSRR at 1 kHz / 100 kHz / 1 MHz, 5 mA, EN held steady (3), dB | 54.3 / 54.6 / 29.0 | 57.4 / 54.0 / 27.9 | 61.2 / 58.3 / 27.7 |
| ring_fast: cycles above 2 mV after the 100 ns step (row, <= 3) | 0.5 | 0.5 | 1.5 |
| well clamp: largest VIN - WELL with FB overdriven both ways (row clamp_bound, <= 300 mV), mV | 215 | 242 | 185 |
| pass leakage, gate at main_amp's highest output, 0.22 V of well bias (row pass_leakage, <= 5 uA), uA | - | - | 0.37 |
| lowest VIN at which the loop holds VOUT (row startup_alive, <= 1.3 V), V | 1.194 | 1.299 | 1.191 |
| largest VIN - WELL at enable and VIN ramp, at 50 uA, 50 us VIN ramp (row startup_well, <= 300 mV; a faster or slower ramp under load takes it up to the clamp bench's bound, 218 mV at ss_cold), mV | 26 | 27 | 55 |
| BULK_EN toggled under 5 mA: largest VIN - WELL (row toggle_fwd, <= 350 mV), mV | 27 | 170 | 27 |
| main_amp tail VSD at VIN 1.6 V (row tail_headroom, >= 100 mV), mV | 360 | 241 | 527 |
| the comparator's idle current from VIN (iq bench), nA | 0.10 | 0.09 | 0.60 |

## The real-number model

model/ldo_model.sv models VOUT from vin, iload, en, bulk_en, trim[4:0] and an injected offset vos, for
the chip's simulations. Its header gives its equations. Every parameter is fitted by the model bench
from block runs at the corner (pass_array's DC sweeps; main_amp on the pass gate, DC at VIN 1.8 and
1.6 V, AC at the gates of 50 uA and 5 mA, slew; fb_divider at all 32 codes; load_cap; the FB node, the
well's park point, gain, pole and bound); its defaults are the tt fit below, written into the model by
model/set_defaults.py from the model bench's run at tt of commit 74121ec, whose fit equals the extracted
run's. Model bench of the extracted run; the model as it ships, of the clean-clone CI run (its other figures
equal the extracted run's):

| figure | model | transistors | row |
|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us, bulk_amp on | 19.54 mV | 20.50 mV | 4.71 % apart (locked row, <= 15 %; aim 5 %) |
| the same, bulk_amp off | 20.85 mV | 21.51 mV | 3.07 % apart (row model_undershoot_off, <= 15 %) |
| settled VOUT at 0 and 5 mA, VIN 1.8 and 1.6 V, largest difference over 1.2 V | | | 0.0055 % (row model_settled, <= 0.2 %) |
| the same for the model as it ships, no parameter overridden | | | 0.0055 % (row model_defaults_settled, <= 0.2 %) |
| the model's own undershoot against the specification's limit | 19.54 mV | | row model_own_undershoot, <= 150 mV |
| trim step fitted to the divider's 32 taps | 0.249 % | | row model_trim_step, 0.2 to 0.3 % |

Fitted at tt (extracted run, the model bench's log): main_amp's DC gain 409.5 V/V at 50 uA and 420.6 V/V at
5 mA (about 52 dB), gain-bandwidth 28.8 / 24.9 MHz, gate over VOUT through CC 5.03 / 4.35 V/V with the
folded node's pole at 11.2 / 12.5 MHz, gate slew 15.8 V/us up and 15.5 V/us down; pass device gm
1.14 mS at 50 uA and 24.9 mS at 5 mA (22x over the step), its current within 3.0 % rms of the DC sweeps;
the well parks at 27 mV and is bounded at 208 mV, with a gain from FB of 3.0 V/V, its high-pass at 40 kHz
and its pole at 6.5 MHz; FB's fitted pole 90.0 MHz (fb_divider's feed-forward MIM in place); output
capacitance 54.95 pF (load_cap's extraction, which counts the MIM plates' overlap on top of the kit's model,
and main_amp's VOUT pin). Left out of the model: bulk_amp's floor servo (it acts when the gate reaches its
floor, as at ss_cold and VIN 1.6 V under heavy load), the current limit, CC's local loop above its pole (the
ringing near 60 to 120 MHz), main_amp outside saturation, temperature within a run, noise and mismatch (vos
stands in for the offset), and the start-up from EN beyond the slew and the RDY delay: the model's VOUT settles
well before the transistors' (start-up row), so time power-up by the transistors' figure.

## Trim logic

| figure | value | run |
|---|---|---|
| SAR bench: cases; failures | 22; 0 | extracted run, bench sar: 16 offsets from -33 to +33 mV (past both ends of the trim span), restart, reset and EN low mid-search, a search at 50 uA, a stored code applied, the select changed with EN low and high, a search stored and applied |
| reset test: X or Z output bits after reset (reset by rst_n and by en, from 57 X register bits) | 0 | extracted run, bench reset |
| flow: violations; setup and hold slack | 0; 77.43 ns and 0.134 ns | extracted run, bench flow, clock 100 ns |
| flow: cells; cell area; core area | 108; 1124.8 um2; 2432.3 um2 | the same |

## Area

| block | area | source |
|---|---|---|
| pass_array | 424 um2 | drawn; its own configuration's `signoff run` of 2026-12-26, the layout of this release |
| main_amp | 16283 um2 | drawn; the same |
| bulk_amp | 14550 um2 | drawn; the same |
| fb_divider | 9993 um2 | drawn; the same |
| trim_comp | 10691 um2 | drawn; its configuration's `signoff run` of 2026-12-26 |
| load_cap | 29987 um2 | drawn; as pass_array |
| bias | 1254 um2 | drawn; as pass_array |
| the seven drawn blocks | 83182 um2 | their sum |
| trim_sar | 2432 um2 core (1125 um2 of cells) | the flow's routed block |
| floorplan, bounding box | 508.4 x 333.0 um = 169281 um2 | docs/plots/floorplan.py, the seven blocks and trim_sar's core placed as the regulator would be assembled, before a top level is drawn |

## Open items

Rows that stand in signoff/pending with their best figures (extracted run unless said):

- **bulk_step_gain** (the project's row, >= 1.2 x less undershoot with bulk_amp on at 100 ns edges):
  1.023 / 1.026 / 1.017 (tt / ss_cold / ff_hot): the well path moves the 100 ns step's undershoot by under
  3 %. Three recorded attempts reached at best 1.10 at tt, with 6 cycles of ringing and 151 uA, not kept
  (docs/attempts/bulk_step_gain-1.md to -3.md; design notes, Bulk modulation against a fast gate). The row
  carries out_of_reach, as the lead granted in the issue of the regulator over its whole operating range,
  and stays printed as unmet. The well path does earn its place in drive and PSRR at low VIN (above).
- **main_amp_gain** (the architecture's 60 dB budget, main_amp's block run): 52.7 / 51.9 / 51.4 dB; best
  54.3 dB at tt with fifteen sink units, before the sinks went to sixteen for the gate loop's margin (design
  notes, Margin wherever the regulator runs). Seven recorded attempts (docs/attempts/main_amp_gain-1.md to
  -3.md; design notes, main_amp's DC gain; The gate's margin at middle loads (D6) and main_amp's gain); those
  that reached 60 dB took pm_gate_0 to 31 to 39 deg. The row carries out_of_reach, as the lead granted in the
  issue Margin wherever the regulator runs, and stays printed as unmet; the whole loop's rows that the budget
  served (PSRR, line, trimmed error) are met.
- **load_cap** (load_cap's own row, 43.5 to 56.9 pF at 1 MHz): 52.32 / 58.50 / 46.48 pF extracted (its
  block run). The extraction counts the MIM plates' overlap (about 2.3 pF at ss_cold) on top of the kit's
  MIM model; the schematic gives 56.175 pF at ss_cold (`signoff sim signoff/load_cap.toml load_cap_ac
  --schematic`, 2026-12-25). Open with a reason starting 'tool:'.
- Thin, though met: the gate loop under mismatch, 46.2 deg at its least (ss, VIN 1.8 V, 0 C, no load) and
  46.7 deg at ff_hot, under the 50 deg aim; short_fwd at ss_cold (306 of 350 mV); iq_corners at ff_hot
  (137.8 of 140 uA, 138.6 uA with the trim logic's leakage, note (2)). The divider loop's margin under
  mismatch follows the current that mismatch parks in the well's steering stage; a steering stage less
  sensitive to the preamp's offset would remove the cause, not done in this release (design notes, Margin
  wherever the regulator runs).
- Start-up from EN to VOUT within 1 % takes 2.52 us at tt at 50 uA, 50 us VIN ramp (startup bench; no
  row): the bias charges the mirror gates, VOUT overshoots about 49 mV, and the enabling of I_MAX after EN
  kicks the bias line VBN and the gate (design notes, Start-up from EN). A faster or slower VIN ramp under
  load takes the well's forward bias up to the clamp bench's bound (218 mV at ss_cold), inside the
  specification's 350 mV.
