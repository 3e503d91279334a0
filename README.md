# tobulkldo

## Results

### The specification's rows

| row | limit | extracted: tt / ss_cold / ff_hot | status |
|---|---|---|---|
| trimmed error, 0 to 5 mA, 8 mismatch samples (worst), % | <= 2 % | 0.40 / 0.41 / 0.32 | met |
| line: VOUT at 1.6 V against 1.8 V, 5 mA, EN held steady (2), % | <= 2 % | 0.047 / 0.035 / 0.026 | met |
| undershoot, 50 uA to 5 mA in 1 us, mV | <= 150 mV (stretch 100) | 20.5 / 17.6 / 26.8 | met, stretch met |
| settling to 1 % from the step's start, us | <= 2 us | 0.087 / 0.049 / 0.123 | met |
| well forward bias during the step, mV | <= 350 mV | 55 / 60 / 47 | met |
| phase margin, no load, deg | >= 45 deg | 57.3 / 61.4 / 53.1 | met |
| phase margin, 50 uA, deg | >= 45 deg | 71.5 / 75.6 / 67.1 | met |
| phase margin, 5 mA, deg | >= 45 deg | 80.1 / 84.2 / 76.8 | met |
| PSRR at 10 kHz, 5 mA, EN held steady (2), dB | >= 40 dB | 54.3 / 56.8 / 61.2 | met |
| quiescent current, no load (tt only), uA | <= 160 uA | 133.1 / - / - | met |
| comparator offset sigma, 30 mismatch samples, mV | <= 2 mV | 0.93 / 0.97 / 0.95 | met |
| SAR self-checking bench around the model (no corner): failures | 0 | 0 (22 cases) | met |
| Icarus reset test (no corner): unknown bits | 0 | 0 | met |
| OpenROAD flow (no corner; slow and fast Liberty, 5 % derate): violations, setup and hold slack | 0, >= 0, >= 0 | 0, 77.43 ns, 0.134 ns | met |

### Margins over the span and under mismatch

Each loop's least margin at the three corners, over VIN 1.6, 1.7 and 1.8 V and 0, 27 and 85 C inside each
corner (where it is least), in 8 fixed-seed mismatch samples at each corner, and in 8 samples at the span's least
point (the rows pm_span, pm_mismatch, pm_mismatch_span, pm_gate_span, pm_gate_mismatch, pm_gate_mismatch_span;
every one at least 45 deg, aim 50):

| margin | at the corner: tt / ss_cold / ff_hot | least over the span (where) | least of 8 mismatch samples: tt / ss_cold / ff_hot | 8 samples at the span's least point |
|---|---|---|---|---|
| divider loop, least of 0, 50 uA and 5 mA (pm_no_load is its no-load point) | 57.3 / 61.4 / 53.1 (no load) | 57.0 (85 C, 1.8 V) / 61.0 (85 C, 1.8 V) / 52.6 (0 C, 1.6 V) | 53.3 / 56.9 / 50.5 | - / - / 48.6 to 59.4 |
| gate loop, least of seven loads (pm_gate_min) | 49.1 / 50.9 / 49.4 | 48.5 (0 C, 1.8 V) / 46.8 (0 C, 1.8 V) / 49.4 (85 C, 1.8 V) | 47.2 / 47.3 / 46.7 | - / 46.2 to 47.1 / - |

### The project's own rows

| row | limit | extracted: tt / ss_cold / ff_hot | status |
|---|---|---|---|
| psrr_span: least PSRR at 10 kHz, 5 mA, over VIN 1.6 to 1.8 V and 0 to 85 C, dB | >= 40 dB (aim 43) | 46.0 / 44.9 / 47.4 | met |
| pm_span: least margin at the divider, 0, 50 uA and 5 mA, over the same span, deg | >= 45 deg | 57.0 / 61.0 / 52.6 | met |
| pm_mismatch: the same at the corner, 8 mismatch samples (least to largest), deg | >= 45 deg | 53.3 to 63.6 / 56.9 to 69.5 / 50.5 to 56.3 | met |
| pm_mismatch_span: the same at pm_span's least point (ff, 1.6 V, 0 C), 8 samples, deg | >= 45 deg | - / - / 48.6 to 59.4 | met |
| pm_gate_0: margin at no load, loop broken at the pass gate (D6), deg | >= 45 deg | 51.3 / 51.9 / 49.4 | met |
| pm_gate_5m: the same at 5 mA, deg | >= 45 deg | 49.1 / 52.1 / 52.2 | met |
| pm_gate_min: the least over 0, 0.05, 0.2, 0.5, 1, 2, 5 mA, deg | >= 45 deg | 49.1 / 50.9 / 49.4 | met |
| pm_gate_span: pm_gate_min's least over the span, deg | >= 45 deg | 48.5 / 46.8 / 49.4 | met |
| pm_gate_mismatch: pm_gate_min, 8 mismatch samples (least to largest), deg | >= 45 deg | 47.2 to 49.3 / 47.3 to 51.0 / 46.7 to 51.7 | met |
| pm_gate_mismatch_span: the same at pm_gate_span's least point (ss, 1.8 V, 0 C), 8 samples, deg | >= 45 deg | - / 46.2 to 47.1 / - | met |
| pm_limit: the limit's own loop, 1 Ohm and 1.25 x the onset, the smaller, deg | >= 45 deg | 50.8 / 53.5 / 59.2 | met |
| psrr_mismatch: PSRR at 10 kHz, 5 mA, 1.6 V, 0 C, 30 mismatch samples at tt (least to largest), dB | >= 40 dB | 42.7 to 49.9 / - / - | met |
| iq_corners: no-load quiescent current, uA | <= 140 uA | 133.1 / 128.5 / 137.8 | met |
| iq_aim: the same against the review paper's 99 uA (stretch, gating nothing), uA | <= 99 uA | 133.1 / 128.5 / 137.8 | stretch, not met (gates nothing) |
| short_current: mean VIN current over the last 10 us of a 20 us, 1 Ohm short, worse of 50 uA and 5 mA, mA | <= 20 mA | 13.16 / 14.90 / 11.04 | met |
| short_imax_late: largest VIN current from 1 us after the short begins until it opens, the worse load, mA | <= 20 mA | 13.16 / 14.91 / 11.10 | met |
| short_fwd: largest VIN - WELL at any instant of the short's run, mV | <= 350 mV | 207 / 306 / 206 | met |
| short_peak: VOUT's largest value after the short opens, V | <= 1.44 V | 1.211 / 1.200 / 1.212 | met |
| short_recovery: from the opening until VOUT stays within 1 %, us | <= 2 us | 0.42 / 0.47 / 0.81 | met |
| limit_onset: load at which VOUT is 2 % low, DC sweep, mA | >= 7.5 mA | 10.41 / 10.98 / 8.85 | met |
| whole_tt: whole circuit trimmed by its own SAR, no mismatch (tt), % | <= 2 % | 0.22 / - / - | met |
| trim_kept: VOUT's error after the stored code is selected and EN cycled, 8 mismatch samples (worst), % | <= 2 % | 0.40 / 0.41 / 0.32 | met |
| trim_kept_shift: VOUT's largest change through the EN cycle at 0, 2.5 and 5 mA, no mismatch, % | <= 0.1 % | 0.0005 / 0.0009 / 0.0000 | met |
| fb_divider smallest step, % | >= 0.2 % | 0.237 / 0.237 / 0.237 | met |
| fb_divider largest step, % | <= 0.3 % | 0.260 / 0.260 / 0.260 | met |
| fb_divider monotonic | 1 | 1 / 1 / 1 | met |
| main_amp tail VSD at VIN 1.6 V, mV | >= 100 mV | 360 / 241 / 527 | met |
| well clamp bound, input overdriven both ways, mV | <= 300 mV | 215 / 242 / 185 | met |
| pass leakage, gate at main_amp's highest output, 0.22 V well bias (ff_hot only), uA | <= 5 uA | - / - / 0.37 | met |
| well forward bias at enable and VIN ramp, at 50 uA, 50 us VIN ramp (5), mV | <= 300 mV | 26 / 27 / 55 | met |
| lowest VIN at which the loop holds VOUT, V | <= 1.3 V | 1.194 / 1.299 / 1.191 | met |
| ring_fast: cycles above 2 mV after 50 uA to 5 mA in 100 ns | <= 3 | 0.5 / 0.5 / 1.5 | met |
| bulk_step_gain: undershoot bulk_amp off / on, 100 ns edges | >= 1.2 | 1.023 / 1.026 / 1.017 | **not met**, out of reach (1) |
| bulk_drive_gain: largest load within 2 %, on / off, VIN 1.6 V (ss_cold only) | >= 1.12 | - / 1.142 / - | met |
| well_park: quiescent VIN - WELL, 30 mismatch samples at tt, mV | 0 to 100 mV | 12.5 to 54.9 / - / - | met |
| untrimmed_3sigma: mean - 3 sigma to mean + 3 sigma of the untrimmed error, 30 samples at tt, % | <= 2.5 % | -1.98 to 1.73 / - / - | met |
| untrimmed_mean: mean of the same, % | +-0.5 % | -0.13 / - / - | met |
| toggle_fwd: VIN - WELL while BULK_EN falls and rises under 5 mA, mV | <= 350 mV | 27 / 170 / 27 | met |
| trim_drift: code trimmed at 27 C held, 0 and 85 C, 8 samples at tt (worst), % | <= 2 % | 0.43 / - / - | met |
| model's undershoot against the transistors (tt), % | <= 15 % | 4.71 / - / - | met |
| model_undershoot_off: the same, bulk_amp off (tt), % | <= 15 % | 3.07 / - / - | met |
| model_settled: settled VOUT, model against transistors, 0 and 5 mA, VIN 1.6 and 1.8 V (tt), % | <= 0.2 % | 0.0055 / - / - | met |
| model_own_undershoot: the model's own undershoot of the specified step (tt), mV | <= 150 mV | 19.5 / - / - | met |
| model_trim_step: the model's trim step, fitted to the divider's taps (tt), % | 0.2 to 0.3 % | 0.249 / - / - | met |
| model_defaults_settled: model_settled for the model as it ships, no parameter overridden (tt), % | <= 0.2 % | 0.0055 / - / - | met |
| wiring_levels: elements of ldo_core and ldo_top other than the blocks' instances and wire loads (no corner) | 0 | 0 | met |

Runs:
- **extracted**, `signoff run signoff/tobulkldo.toml` of 2026-12-26 on a copy of the previous release's files (the circuit of the issue Margin wherever the regulator runs, its netlists' comments edited after it; this release changes ldo_core's sense-line ports and the model's defaults) (8 jobs on 8 cores), with all seven analog blocks simulated from their extracted layouts (capacitance only) and the floorplan's wire loads; rows 1580 s, planted faults 379 s (7 of 7 entries caught). Every figure above is this run's, but the two rows new in this release (the clean-clone CI's). The schematic run of the release of the kept trim (every block from its netlist) was not repeated since.
- **clean-clone CI**: `.ci/run` of commit 3a7fb0a on a clean clone (empty HOME, 8 cores): green; SIGNOFF OPEN in tobulkldo, main_amp and load_cap (all that failed on the pending list: bulk_step_gain, main_amp_gain, load_cap), SIGNOFF PASS in the other five; `make test` 3369 s: tobulkldo 2642 s (rows 2152 s, planted faults 489 s, 7 of 7 caught), trim_comp 461 s, main_amp 189 s, the other five 5 to 19 s each; every value of the rows printed here equals the extracted run's to the digits printed (read row by row from its values.csv), and the two rows new in this release, model_defaults_settled and wiring_levels, are its figures.

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap high), ff_hot (ff, 1.8 V, 85 C, res and
cap low). The span rows also run VIN 1.6, 1.7 and 1.8 V and 0, 27 and 85 C inside each corner's process,
resistors and capacitors, and give the least figure over those nine points. Where a row runs mismatch
samples, the cell gives the worst sample, the sigma or the spread, as the row judges.

(1) The well path does not earn its place on a fast load step: the gate, moved through CC, sets the
undershoot in the first ten nanoseconds. Best figure in three recorded attempts 1.10 at tt (not kept:
6 cycles of ringing and 151 uA; docs/attempts/, design notes, Bulk modulation against a fast gate). The
row carries out_of_reach, as the lead granted in the issue of the regulator over its whole operating
range, and stays printed as unmet. Where bulk modulation does earn its place is drive at low VIN:
bulk_drive_gain 1.14 at ss_cold.

(2) The psrr and line benches hold EN on a steady source at the corner's VIN (1.8 V at tt and ff_hot, 1.6 V at
ss_cold) while VIN carries the ripple or is swept. EN is VIN logic, and in use it follows VIN; with EN at VIN
the fast, hot corner rejects less ripple and line change: at ff_hot, 5 mA, PSRR reads 53.5 dB at 1 and 10 kHz
and 55.0 dB at 100 kHz (53.4 dB at 10 kHz with bulk_amp off), against 61.2 dB with EN steady, and line 0.046 %
(2.75 mV/V) against 0.026 % (1.6 mV/V). tt and ss_cold move by under 0.3 dB and 0.001 %, psrr_span's least
(44.9 dB, ss at 1.6 V and 27 C) is unchanged, and every row holds (scratch runs of 2026-12-26: `signoff sim`
of the psrr and line benches at the three corners, extracted, on a copy whose two decks tie EN to VIN).

(5) The startup bench runs at 50 uA: EN rises with VIN present, then VIN ramps from 0 in 50 us with EN
high. A faster or slower VIN ramp under load takes the well's forward bias up to the clamp bench's bound
(218 mV at ss_cold, Other figures), inside the specification's 350 mV.

Thin, though met: the gate loop's least under mismatch, 46.2 deg at ss, VIN 1.8 V, 0 C, at no load in one of the
8 samples (without mismatch its least there is 46.8 deg at 5 mA), under the 50 deg aim; short_fwd at ss_cold (306 of 350 mV); iq_corners at
ff_hot (137.8 of 140 uA). The limit now holds a short at 11.0 to 14.9 mA with the gate off its floor at every
corner, and its own loop has 50.8 to 59.2 deg (design notes, Margin wherever the regulator runs).

### The drawn blocks' own configurations

`signoff run signoff/CELL.toml` of each block, 2026-12-26, on the same copy as the extracted run; DRC and LVS clean in
all seven; the planted layout faults of bulk_amp, main_amp and fb_divider caught by LVS:

| block | row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| pass_array | on-current at the sizing point: gate 0.25 V, drain 1.224 V, source and well at VIN, mA | >= 6 mA | 16.7 | 6.69 | 20.2 | met, SIGNOFF PASS |
| bulk_amp | clamp bound with the floor drive on, mV | <= 300 mV | 200.6 | 217.9 | 179.0 | met, SIGNOFF PASS |
| main_amp | DC gain (architecture's budget), dB | >= 60 dB | 52.7 | 51.9 | 51.4 | **not met**, out of reach, pending (3) |
| fb_divider | smallest / largest step, % | 0.2 to 0.3 % | 0.2371 / 0.2600 | 0.2371 / 0.2600 | 0.2371 / 0.2600 | met, SIGNOFF PASS |
| trim_comp | input offset, sigma of 30 mismatch samples, mV | <= 2 mV | 0.926 | 0.969 | 0.955 | met, SIGNOFF PASS |
| bias | reference current with the bench's 2 uA, uA | 1.9 to 2.1 uA | 2.0000 | 2.0000 | 2.0000 | met, SIGNOFF PASS |
| load_cap | capacitance at 1 MHz, pF | 43.5 to 56.9 pF | 52.32 | 58.50 | 46.48 | **not met** as extracted, pending, reason 'tool:' (4) |

(3) Seven recorded attempts (design notes, main_amp's DC gain, and The gate's margin at middle loads
(D6) and main_amp's gain); 64.4 dB was reached at tt with the nfet cascodes at L 1 um, at the cost of
pm_gate_0 falling to about 31 deg. The row carries out_of_reach on three of them (docs/attempts/main_amp_gain-1.md
to -3.md), as the lead granted in the issue Margin wherever the regulator runs, and stays printed as unmet; best
figure 54.3 dB at tt with fifteen sink units, 52.7 dB with the sixteen that the gate loop's margin took. The whole
loop's rows that the budget served (PSRR, line, trimmed error) are met.

(4) Magic's extraction counts a metal 4 over metal 3 overlap capacitance between the MIM units' plates
(about 2.3 pF over the array at ss_cold) on top of the kit's MIM device, whose model already holds it; the
schematic (the kit's model alone) gives 56.175 pF at ss_cold, inside the row (`signoff sim
signoff/load_cap.toml load_cap_ac --schematic`, 2026-12-25). The item stays open in
signoff/pending with a reason starting 'tool:' (design notes, load_cap's extracted capacitance counts the
plates' overlap).

### Other figures of the extracted run (printed by the benches, no row)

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
| PSRR at 10 kHz, 5 mA, bulk_amp off, EN held steady (2), dB | 54.2 | 42.2 | 61.1 |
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

## What it is

tobulkldo is a capacitor-less 1.2 V, 5 mA low-dropout regulator on SKY130 for the core supply of a
wireless biomedical implant SoC. It uses bulk modulation: a folded-cascode main amplifier drives the
gate of the PMOS pass device, a fast five-transistor preamplifier with a current-steering stage drives
the pass device's own n-well, a well clamp bounds the source-to-well forward bias, and a 5-bit SAR trim
with a StrongARM comparator removes the offset at production test; the code it finds is stored by the SoC
and selected in mission mode, so it is kept through every EN cycle. Every analog block is a hand-written
SPICE subcircuit on the sky130A kit, drawn by a Magic script from the kit's device generators; the trim
search is synthesisable SystemVerilog.

The specification, its locked limits and the plan of record are the project's inputs; this README
cites them by title and section.

## Block diagram

```
                         VIN 1.6-1.8 V
                             |
 VREF 0.6 V --+-->[ main_amp: folded cascode ]--gate-->[ pass_array 240/0.18 um ]--+--> VOUT 1.2 V, 0-5 mA
              |   [ CC 34x34 um MIM: VOUT->fold]<------- own n-well (WELL)   ^       |
    FB -------+                                                          |       +-- load_cap 50 pF MIM
              +-->[ bulk_amp: high-pass -> preamp -> steering I_MAX 20 uA in R_W ]  |
                   (the well clamp: VIN - WELL in [0, I_MAX x R_W]; floor servo from the gate)
    FB <------[ fb_divider: res_high_po string, 32 taps, nfet switch tree ]<-----+
                        ^ TRIM[4:0]
 VTARGET pad -->[ trim_comp: StrongARM + hold latch ]--CMP_OUT-->[ trim_sar (RTL) ]--> TRIM, DONE
 VOUT --------->[                                   ]<--STROBE---[                ]<-- CLK, RST_N, START
 IBIAS 2 uA --> bias --> tails, cascodes, I_MAX              (EN, BULK_EN gate the currents)
```

| block | file | what it is |
|---|---|---|
| pass_array | analog/pass_array.spice | pfet_01v8, 240 um / 0.18 um, 48 fingers, body on WELL, and the current limit's sense finger (1 um / 0.18 um, about 1/240 of the pass current) beside it; drawn (layout/pass_array.tcl) |
| main_amp | analog/main_amp.spice | folded cascode, pfet_01v8_lvt pair (16 uA tail, 16/4 units on their own 16/4 diode) and top devices, nfet sinks of sixteen units of the bias diode's own 4/2, cascode compensation CC (34 x 34 um MIM) into the folded node, CX (18 x 18 um) with RX (res_high_po 1.41 x 24 um) from the output to it, 20 uA minimum load; the current limit: the sense finger's current against a threshold sink of sixteen 4/1 units, its excess mirrored at unit gain into the gate (OUT) and, through XMLT, cutting the tail; drawn (layout/main_amp.tcl) |
| bulk_amp | analog/bulk_amp.spice | FB into a pfet_01v8_lvt preamp (12 uA tail) through a high-pass (22 x 22 um MIM, pseudo-resistor), nfet_01v8 steering pair (1:6), R_W (res_high_po 1.41 x 43 um) with C_W (14 x 14 um MIM) from VIN to WELL, a floor servo that drives the well to its bound when the gate reaches its floor and is held off while FB is far below VREF, and an RDY delay that holds I_MAX off until the loop regulates; drawn (layout/bulk_amp.tcl) |
| fb_divider | analog/fb_divider.spice | 79 res_high_po units, 32 taps, 5-level nfet_01v8_lvt tree with local inverters, and a feed-forward MIM (18 x 18 um) from VOUT to FB; drawn (layout/fb_divider.tcl) |
| load_cap | analog/load_cap.spice | 40 cap_mim_m3_1 units, 50 pF at tt; drawn (layout/load_cap.tcl) |
| trim_comp | analog/trim_comp.spice | StrongARM latch, nfet pair at 1.2 V, SR hold latch reset by CMP_RST; drawn (layout/trim_comp.tcl) |
| bias | analog/bias.spice | 2 uA nfet diode (4/2) and its mirrors: VBP at 2 uA, the cascode references VCN and VCP (1.31 and 0.96 uA at tt, bias_dc bench of bias's configuration, extracted), VCN's gate capacitor XCVN; EN gating; drawn (layout/bias.tcl) |
| ldo_core, ldo_top | analog/ldo_core.spice, analog/ldo_top.spice | wiring only (the blocks' instances and wire loads), included by the benches; ldo_core's pieces of FB (FBD, FBM, FBB), of the gate (GO, GP) and of the sense line (SNS, SNSM) are ports that ldo_top joins, so that a bench breaks a loop or reads the sense current with its own source |
| trim_sar | logic/trim_sar.sv | 5-bit search: its state reset to code 16 by rst_n or EN low, five trials MSB first, SETTLE clocks, one strobe a trial, its result readable; TRIM = sel ? the search's result : stored, the code the SoC supplies from its fuses (combinational, reset by neither EN nor rst_n), so the trim is kept through every EN cycle; routed on sky130_fd_sc_hd by logic/flow/flow.sh: 108 cells, 1124.8 um2 of cells in a 2432.3 um2 core (flow bench of the extracted run above) |
| ldo_model | model/ldo_model.sv | real-number SystemVerilog model of VOUT (load, line, trim code, enable, bulk enable), its parameters fitted from block runs by the model bench, benches/model.py; its defaults the tt fit, written by model/set_defaults.py |

### Drawn blocks

All seven analog blocks are drawn: one Magic Tcl script a block in layout/, placing the kit's device
generators (sky130::*_draw) with the matching each block needs. `make build` writes their GDS to
build/layout/ (not committed). Each has its own configuration of kind analog (signoff/CELL.toml) with DRC,
LVS and one row on the block alone; in the whole-circuit configuration every bench simulates all seven
extracted netlists (capacitance only). Areas as `signoff run` of each block's configuration prints them
(2026-12-26, the layouts of this commit; 83182 um2 for the seven):

| block | area | matching | picture |
|---|---|---|---|
| pass_array | 424 um2 | 48 fingers in one row, symmetric about its axis, in its own n-well, WELL tap ring, VSS substrate ring; the sense finger right of the row in the same n-well, same L and orientation | layout/pass_array.png |
| main_amp | 16283 um2 | input pair A B B A in one diffusion with dummies, in its own n-well on TAIL; sinks in two rows of 16 fingers of the bias diode's 4/2, drains A B A B and B A B A, so both have their centroid at the rows' centre; sources interdigitated with dummies; cascodes A B B A; tail units either side of their diode in one row with dummies; the limit's threshold sink (16 fingers of 4/1) in one diffusion with dummies, XMTR beside it with its own dummy | layout/main_amp.png |
| bulk_amp | 14550 um2 | preamp pair in its own n-well, its loads symmetric about the pair's axis; tail mirror XMT of six units (in the width of eight); steering row S2 S2 S2 S1 S2 S2 S2 with dummies; R_W in its own guard ring, C_W beside its VIN end | layout/bulk_amp.png |
| fb_divider | 9993 um2 | the 79 res_high_po units in one row, one orientation, at one pitch, with a shorted dummy at each end, in a p+ guard ring on VSS; the two shunts in the middle of the row; the switch tree beside it, a row a level, each in its own ring; the feed-forward MIM in the lower right corner | layout/fb_divider.png |
| trim_comp | 10691 um2 | mirror-symmetric about the input pair's axis: the pair a cross-coupled quad of 6/1 fingers (common centroid) with dummy fingers at the ends, the latch's nfets and pfets either side of the axis, the hold capacitors mirror images; each differential net's track beside its mirror pair or a static shield | layout/trim_comp.png |
| load_cap | 29987 um2 | 40 MIM units of 24.85 x 24.85 um, 5 columns of 8 (no matching needed); top plates on VOUT by a metal 4 strap, bottom plates on VSS by a metal 3 sheet and strap | layout/load_cap.png |
| bias | 1254 um2 | the diode XMNR and its equal mirror XMN1 in one diffusion sharing their source, the half units beside them, dummies at the rows' ends, every device in one orientation; nfet and pfet rows each in its own tap ring | layout/bias.png |

The pictures are drawn by layout/png.py from build/layout/CELL.gds with KLayout's Python module.
bulk_amp's, main_amp's and fb_divider's configurations each plant a layout fault (a patch to the block's
script, in tests/cases/faults/), which LVS catches.

The floorplan (docs/img/floorplan.png, drawn by docs/plots/floorplan.py from the seven GDS) places the blocks
as the regulator would be assembled: the pass device beside the load capacitor's VOUT edge, the divider's
VOUT end near that sense point, main_amp between the divider and the pass gate, bulk_amp beside the pass
device's well, bias between main_amp and bulk_amp, the comparator beside the trim logic (trim_sar, a box of
the flow's core area, 50 x 50 um). Its bounding box is 508.4 x 333.0 um = 169281 um2. Until a top level
is drawn, each net between two blocks carries a wire load from it (length x 86.9 aF/um, a 0.4 um metal 3
wire from the kit's Magic extraction rules), written beside the net in analog/ldo_core.spice and
analog/ldo_top.spice: 4.9 fF (SNS) to 40.1 fF (VOUT's sense).

## Tools the project needs

- `signoff`, the machine's sign-off command. It is the project's sign-off: `make test` ends with its
  verdict for each configuration in signoff/, and only a last line reading **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.
- ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog (iverilog), GNU make, Magic (the
  layout scripts), python3 (the trim bench's held-code step, benches/trim_drift.py, the model
  bench, benches/model.py, the wiring levels' bench, benches/wiring.py, and the script that writes the model's
  defaults, model/set_defaults.py), OpenROAD-flow-scripts in FLOW_HOME with openroad and yosys (the trim
  logic's flow), matplotlib for python3 (the datasheet's plots, docs/plots/); the sky130A kit under
  PDK_ROOT. KLayout's Python module only for redrawing the layout pictures.

## Use

```
make          # builds the co-simulated SAR and the drawn blocks' GDS, then runs the whole-circuit trim bench at typical
make test     # builds, runs the project's logic case, then `signoff run` on each configuration, then draws the plots into build/plots
make plots    # redraws docs/img/ from the last `signoff run` of signoff/tobulkldo.toml
```

The product's datasheet is docs/datasheet.md.

`.ci/run` installs what is missing and calls `make test`; it prints each configuration's wall time.

## Layout of the repository

- analog/: one subcircuit a block; benches/: one ngspice deck a bench, the model bench
  (benches/model.py with its decks benches/model_*.sp) and the wiring levels' bench (benches/wiring.py, which
  reads ldo_core and ldo_top); model/: the real-number model of VOUT and the script that writes its defaults;
  logic/: trim_sar, its co-simulation wrapper, its self-checking bench around the model (tb_sar.sv),
  its reset test (tb_reset.sv) and its flow script (logic/flow/); signoff/: the configurations, the
  locked limits' copy and the pending list; tests/cases/: the project's own test inputs (the
  co-simulation order case, the planted faults); layout/: one Magic Tcl script a drawn block, its
  picture and the picture's generator; docs/: the datasheet, design notes, the design review table,
  the plot scripts (docs/plots/) and the plots they drew (docs/img/).
- Planted faults, each a patch in tests/cases/faults/ that signoff applies to a copy. In the circuit, each
  made as the same slip in the block's netlist and in its layout script, with a build step that redraws the
  layouts, since the whole circuit simulates the extractions: bias_vcn_wl_swapped (W and L of the VCN diode
  swapped, which drops PSRR under its locked row), divider_shunt_half (a mistyped shunt length in
  fb_divider, which moves the model's fitted trim step past its row), sense_finger_long (the current limit's
  sense finger at L 0.25 um, which short_current catches) and sense_sink_count_swapped (the limit's
  threshold sink typed 26 units for 16, which short_current catches). In the logic: sar_en_gates_start_only
  (EN only gating the start edge, which the SAR bench catches) and sar_stored_reset_by_en (EN and rst_n
  clearing the stored code's path), in two entries, one caught by the SAR bench and one by trim_kept_shift.
  In the layout alone: cc_on_wrong_fold (main_amp), steer_to_vin (bulk_amp) and divider_shunt_to_tap1
  (fb_divider), which LVS catches in the block's own configuration.
