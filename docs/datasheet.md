# tobulkldo datasheet

## Electrical characteristics: the specification's rows

| figure | limit | extracted: tt / ss_cold / ff_hot | schematic: tt / ss_cold / ff_hot | status (extracted) |
|---|---|---|---|---|
| trimmed error, 0 to 5 mA, 8 mismatch samples (worst) | <= 2 % | 0.32 / 0.32 / 0.38 | 0.32 / 0.25 / 0.31 | met |
| line: VOUT at 1.6 V against 1.8 V, 5 mA, % | <= 2 % | 0.040 / 0.031 / 0.020 | 0.040 / 0.034 / 0.020 | met |
| undershoot, 50 uA to 5 mA in 1 us, mV | <= 150 mV (stretch 100) | 23.5 / 20.6 / 30.2 | 18.3 / 16.0 / 23.5 | met, stretch met |
| settling to 1 % from the step's start, us | <= 2 us | 0.103 / 0.085 / 0.129 | 0.051 / 0.045 / 0.087 | met |
| well forward bias during the step, mV | <= 350 mV | 62 / 69 / 47 | 57 / 62 / 46 | met |
| phase margin, no load, deg | >= 45 deg | 44.2 / 45.0 / 42.1 | 51.8 / 52.1 / 49.7 | **not met** at tt and ff_hot, pending (1) |
| phase margin, 50 uA, deg | >= 45 deg | 57.9 / 58.4 / 55.7 | 63.2 / 63.3 / 61.4 | met |
| phase margin, 5 mA, deg | >= 45 deg | 66.4 / 65.5 / 65.5 | 69.4 / 69.7 / 68.8 | met |
| PSRR at 10 kHz, 5 mA, dB | >= 40 dB | 55.7 / 60.2 / 58.4 | 55.7 / 58.1 / 58.5 | met |
| quiescent current, no load (tt only), uA | <= 160 uA | 133.8 / - / - | 133.8 / - / - | met |
| comparator offset sigma, 30 mismatch samples, mV | <= 2 mV | 0.93 / 0.97 / 0.95 | 0.96 / 0.98 / 1.01 | met |
| SAR self-checking bench around the model: failures | 0 | 0 (22 cases) | | met |
| Icarus reset test: X or Z output bits after reset | 0 | 0 | | met |
| OpenROAD flow: route DRC and antenna violations | 0 | 0 | | met |
| OpenROAD flow: worst setup slack, slow and fast corners, 5 % derate | >= 0 | 77.43 ns | | met |
| OpenROAD flow: worst hold slack, slow and fast corners, 5 % derate | >= 0 | 0.134 ns | | met |
| model's undershoot against the transistors' (tt) | <= 15 % | 6.75 % (21.89 against 23.47 mV) | 2.79 % | met |

Runs (2026-12-25, the circuit, benches and logic of this release):
- **extracted**: `signoff run signoff/tobulkldo.toml`, as `make test` calls it: all seven analog blocks simulated from their extracted layouts (capacitance only), the floorplan's wire loads on the nets between them; rows 1403 s on 5 jobs.
- **schematic**: the same rows (`--only spec`) on a copy whose configuration drops the seven layout keys, every block from its netlist, the wire loads kept; rows 860 s on 6 jobs.
- **block runs**: `signoff run signoff/CELL.toml` of each drawn block (its own row, DRC, LVS).
- **model** and **flow**: the model bench (benches/model.py; model/ldo_model.sv fitted from block runs at tt, in Icarus) and the OpenROAD flow bench (logic/flow/flow.sh) of the extracted run.
- **clean-clone CI**, `.ci/run` of commit 16e9bef (empty HOME, 8 cores): green; SIGNOFF OPEN in tobulkldo, load_cap and main_amp (all that failed on the pending list), SIGNOFF PASS in the other five; `make test` 2122 s: tobulkldo 1642 s (rows 1337 s, planted faults 305 s, 7 of 7 caught), trim_comp 322 s, main_amp 104 s, the other five 3 to 10 s each; its 276 values of the whole-circuit rows equal the extracted run's.

(1) Under its limit once the whole regulator is drawn: the drawn fb_divider's extraction and the wire loads
between blocks take the no-load margin from 49.7 to 52.1 deg (schematic) to 42.1 to 45.0 deg; at ff_hot the
divider's extraction costs 2.1 deg and the wire loads 0.9 deg (loop bench, scratch runs). It stands in
signoff/pending for the next issue, which holds the margins on this circuit (Open items, below).

Capacitor-less 1.2 V, 5 mA low-dropout regulator with bulk modulation, on SKY130 (sky130A), for the core
supply of a wireless biomedical implant SoC. A folded-cascode main amplifier drives the gate of a PMOS
pass device; a fast preamplifier with a current-steering stage drives the pass device's own n-well;
the steering stage is also the well clamp; a 5-bit successive-approximation trim with a StrongARM
comparator removes the offset at production test, and the code it finds, stored by the SoC, is kept
through every EN cycle. A current limit on a sense finger of the pass device holds a short on VOUT near 14
to 18 mA (short bench). The 50 pF load capacitor is on chip. All seven analog blocks are drawn.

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
them: each deck runs, inside each corner's process, resistors and capacitors, VIN 1.6, 1.7 and 1.8 V and
0, 27 and 85 C, and the cell gives the least figure with the point where it fell.

| figure | limit | extracted: tt / ss_cold / ff_hot | schematic: tt / ss_cold / ff_hot | status (extracted) |
|---|---|---|---|---|
| PSRR at 10 kHz, 5 mA, least over the span (psrr_span) | >= 40 dB (aim 43) | 47.2 (1.6 V, 0 C) / 45.9 (1.6 V, 27 C) / 48.6 (1.6 V, 0 C) dB | 47.2 / 46.0 / 48.6 dB | met |
| phase margin at the divider, least over 0, 50 uA and 5 mA and the span (pm_span) | >= 45 deg | 43.2 / 45.0 / 41.5 deg (each at 1.6 V, 0 C) | 50.0 / 52.1 / 47.7 deg | **not met** at tt and ff_hot, pending (1) |
| PSRR at 10 kHz, 5 mA, 1.6 V, 0 C, 30 mismatch samples at tt, least to largest (psrr_mismatch) | >= 40 dB | 43.6 to 51.5 dB | 42.9 to 50.0 dB | met |
| no-load quiescent current (iq_corners) | <= 140 uA | 133.8 / 128.4 / 138.8 uA | 133.8 / 128.1 / 138.8 uA | met |
| margin at no load with the loop broken at the pass gate (pm_gate_0) | >= 45 deg | 49.5 / 52.4 / 44.4 deg | 50.0 / 51.1 / 47.7 deg | **not met** at ff_hot, pending (1) |
| the same at 5 mA (pm_gate_5m) | >= 45 deg | 45.9 / 48.6 / 49.4 deg | 45.7 / 48.7 / 49.3 deg | met |
| the same, least over 0, 0.05, 0.2, 0.5, 1, 2 and 5 mA (pm_gate_min) | >= 45 deg | 45.9 / 48.6 / 44.4 deg | 45.7 / 48.7 / 47.7 deg | **not met** at ff_hot, pending (1) |

PSRR is least at VIN 1.6 V, where the pass device has the least headroom (VSD 0.40 V against a vdsat of
0.33 V at tt, 5 mA: the design review of the drawn core). At ss_cold, 1.6 V and 0 C it reads 60.2 dB with
bulk_amp on and 43.1 dB with it off, so there the well path carries about 17 dB of it. main_amp's sinks at
their designed current (DC gain 54.3 dB at tt, main_amp's own configuration) and its tail at L 4 um carry
the row over the span (design notes, Over the operating range, with the currents as designed). The
margins are the thin side of this release: met on the schematic by 2.7 deg at their least, they fall
under 45 deg at tt and ff_hot with every block drawn and the wire loads in place.

## Current limit and short circuit

The sense finger in pass_array (1 um of the pass device's 240 um, same L, gate, source and well) carries
about 1/240 of the pass current; above a threshold set by 24 units of the bias diode, its excess is
mirrored into main_amp's folded node and pulls the gate towards VIN. It costs no current at no load (the
replica diode takes the minimum load's 20 uA) and 22.6 to 27.9 uA from VIN at 5 mA (vload bench). C_W
(14 x 14 um MIM) from VIN to the well holds the well at fast VOUT edges, and the floor servo is held off
while FB is far below VREF. Extracted run.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| load at which VOUT is 2 % low (limit_onset) | >= 7.5 mA | 11.09 mA | 11.23 mA | 10.07 mA | vload |
| current into 1 Ohm, DC | | 16.16 mA | 17.07 mA | 14.30 mA | vload |
| 1 Ohm for 20 us, mean VIN current over its last 10 us, worse of 50 uA and 5 mA before it (short_current) | <= 20 mA | 16.3 mA | 18.1 mA | 14.5 mA | short |
| the same, peak VIN current as the short closes (10 ns edge) | | 55.7 mA | 44.0 mA | 59.4 mA | short |
| largest VIN - WELL at any instant, edges included (short_fwd) | <= 350 mV | 225 mV | 303 mV | 209 mV | short |
| VOUT's largest value after the short opens (short_peak) | <= 1.44 V | 1.256 V | 1.224 V | 1.260 V | short |
| from the opening until VOUT stays within 1 % (short_recovery) | <= 2 us | 0.60 us | 0.32 us | 0.72 us | short |

At ss_cold the gate sits at 0.09 V in a short, near its floor: there the pass device's own strength,
not the limit, sets the current. The limit sits above the load that bulk modulation's drive row needs
(11.32 mA at ss_cold, drive bench).

## Output error: untrimmed, trimmed and kept

Extracted run.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| untrimmed error at code 16, 2.5 mA, 30 mismatch samples: mean | -0.18 % | - | - | park (row untrimmed_mean, limit +-0.5 %) |
| the same: mean - 3 sigma to mean + 3 sigma | -2.38 to +2.01 % | - | - | park (row untrimmed_3sigma, limit 2.5 %) |
| untrimmed error, the trim bench's 8 samples, least to largest (absolute) | 0.01 to 1.59 % | 0.01 to 1.62 % | 0.08 to 1.68 % | trim |
| trim codes that the SAR left, 8 samples | 15 to 23 | 15 to 23 | 15 to 23 | trim |
| trimmed error over 2.5 mA, 5 mA and no load, worst of 8 samples | 0.32 % | 0.32 % | 0.38 % | trim (locked row) |
| after the code is stored, selected, and EN is low for 10 us under 2.5 mA: the same, worst of 8 samples (trim_kept, limit 2 %) | 0.32 % | 0.32 % | 0.38 % | trim |
| VOUT's largest change through that EN cycle, no mismatch (trim_kept_shift, limit 0.1 %) | 0.0006 % | 0.0012 % | 0.0000 % | trim |
| trimmed at 27 C, held, read at 0 and 85 C, worst of 8 samples | 0.33 % | - | - | trim's post step (row trim_drift, limit 2 %) |
| no mismatch, trimmed by its own SAR | 0.19 % (code 16) | 0.21 % (code 16) | 0.16 % (code 17) | trim (row whole_tt at tt) |

The trim span is -3.95 % to +3.76 % in steps of 0.237 to 0.260 % (divider bench, every corner). The
residual after trim is one step at most (the SAR lands on the side below the target), plus the
comparator's offset and the load regulation about the 2.5 mA trim load. In every sample at every corner the
code after the EN cycle equals the search's result: the stored code's path has no reset, clock or EN in it.

## What bulk modulation buys here

The same pass device with BULK_EN low (bulk_amp off, its well tied to VIN) is a conventional LDO.
Extracted run; cells read bulk_amp on / off.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us | 23.5 / 24.0 mV | 20.6 / 21.0 mV | 30.2 / 30.7 mV | step |
| settling to 1 %, 1 us edges | 0.103 / 0.109 us | 0.085 / 0.101 us | 0.129 / 0.127 us | step |
| undershoot, 50 uA to 5 mA in 100 ns | 70.9 / 70.8 mV | 62.3 / 62.2 mV | 89.1 / 89.0 mV | fast |
| settling to 1 %, 100 ns edges | 0.128 / 0.126 us | 0.130 / 0.132 us | 0.132 / 0.129 us | fast |
| largest load within 2 % of the no-load VOUT at VIN 1.6 V | - | 11.32 / 9.92 mA (1.142 x) | - | drive |
| PSRR at 10 kHz, 5 mA | 55.7 / 55.6 dB | 60.2 / 43.1 dB | 58.4 / 58.3 dB | psrr |
| quiescent current, no load | 133.8 / 98.3 uA | 128.4 / 95.6 uA | 138.8 / 101.6 uA | iq |
| area | bulk_amp 14550 um2 of 83182 um2 of drawn blocks | | | layout |

On a load step bulk modulation buys nothing measurable: with cascode compensation the gate follows VOUT
through CC at about 4.4 to 5.1 V/V (the model bench's fit) within a few nanoseconds, while the well
path's gain from FB is about 3 V/V and its effect on the pass current is scaled by gmb/gm (0.28 V of
threshold per volt of well bias in the model's fit); the 100 ns step's undershoot moves by under 1 %
(row bulk_step_gain, not met, Open items). Where it earns its place is the slow, cold, low-VIN corner:
with the gate at its floor the floor servo forward-biases the well (218 mV in the drive bench), so the
same pass device carries 1.142 times the load within 2 %, and PSRR at 10 kHz and 5 mA is 60.2 dB where
the conventional LDO gives 43.1 dB. The headroom that runs short at low VIN is the pass device's: at VIN
1.6 V and 5 mA its VSD is about 0.40 V against a vdsat of 0.33 V (the design review of the drawn core, at
tt), and a forward-biased well lowers its threshold. Its price is 35.9 uA of quiescent current at tt and
14550 um2.

## Plots

Drawn by the scripts in docs/plots/ (`make plots`) from the extracted run's output
(build/signoff/tobulkldo/spec); `make test` draws them again from its own run into build/plots/.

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
| loop crossover, no load / 5 mA | 2.52 / 2.49 MHz | 2.44 / 2.31 MHz | 2.44 / 2.45 MHz |
| gain margin, no load / 50 uA / 5 mA | 8.8 / 14.6 / 26.8 dB | 9.2 / 14.8 / 24.4 dB | 9.7 / 14.3 / 29.1 dB |
| FB pole (divider bench, 0.5 pF on FB, code 16) | 6.04 MHz | 5.20 MHz | 7.01 MHz |
| gate path alone: loop gain at 10 kHz, 5 mA | 48.3 dB | 47.5 dB | 48.3 dB |
| ringing after the 100 ns step, cycles above 2 mV (row ring_fast, <= 3) | 0.5 | 0.5 | 1.5 |
| output impedance at 5 mA: peak over the bare 50 pF | 3.4 dB near 119 MHz | 2.1 dB near 112 MHz | 3.9 dB near 119 MHz |
| gate slew during the 1 us step | 2.9 V/us | 2.7 V/us | 3.3 V/us |
| overshoot when 5 mA falls back to 50 uA in 1 us | 26.5 mV | 24.0 mV | 33.4 mV |
| VOUT at 5 mA, code 16, no mismatch (step bench) | 1.1978 V | 1.1974 V | 1.1964 V |
| line regulation at 5 mA | 2.4 mV/V | 1.9 mV/V | 1.2 mV/V |
| PSRR at 1 kHz / 100 kHz / 1 MHz, 5 mA | 55.7 / 55.4 / 29.3 dB | 60.7 / 54.8 / 28.0 dB | 58.5 / 56.0 / 27.6 dB |
| well clamp: largest VIN - WELL with FB overdriven both ways (row clamp_bound, <= 300 mV) | 211 mV | 237 mV | 182 mV |
| quiescent well forward bias; its gain from FB; high-pass corner; pole | 27 mV; 2.9 V/V; 38 kHz; 11.0 MHz | 30 mV; 3.8 V/V; 10 kHz; 9.7 MHz | 25 mV; 1.5 V/V; 82 kHz; 14.3 MHz |
| pass leakage, gate at main_amp's highest output, 0.22 V of well bias (row pass_leakage, <= 5 uA) | - | - | 0.30 uA |
| start-up: EN to VOUT within 1 %; its overshoot | 2.71 us; 51 mV | 2.98 us; 41 mV | 2.43 us; 64 mV |
| lowest VIN at which the loop holds VOUT (row startup_alive, <= 1.3 V) | 1.204 V | 1.283 V | 1.191 V |
| largest VIN - WELL at enable and VIN ramp (row startup_well, <= 300 mV) | 26 mV | 24 mV | 37 mV |
| BULK_EN toggled under 5 mA: VOUT dip; largest VIN - WELL (row toggle_fwd, <= 350 mV) | 28.5 mV; 27 mV | 35.3 mV; 167 mV | 37.4 mV; 25 mV |
| quiescent current's shares: main_amp from VIN; minimum load; bulk_amp; bias with the bench's 2 uA; divider | 59.0; 19.7; 35.9; 6.4; 12.3 uA | 58.4; 19.4; 33.0; 6.1; 11.1 uA | 59.6; 20.1; 37.7; 6.6; 14.0 uA |
| the comparator's idle current from VIN (iq bench) | 0.10 nA | 0.09 nA | 0.60 nA |

## The real-number model

model/ldo_model.sv models VOUT from vin, iload, en, bulk_en, trim[4:0] and an injected offset vos, for
the chip's simulations. Its header gives its equations. Every parameter is fitted by the model bench
from block runs at the corner (pass_array's DC sweeps; main_amp on the pass gate, DC at VIN 1.8 and
1.6 V, AC at the gates of 50 uA and 5 mA, slew; fb_divider at all 32 codes; load_cap; the FB node, the
well's park point, gain, pole and bound); its defaults are the tt fit. Model bench of the extracted run:

| figure | model | transistors | row |
|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us, bulk_amp on | 21.89 mV | 23.47 mV | 6.75 % apart (locked row, <= 15 %; aim 5 %, not reached with every block extracted: 2.79 % on the schematic) |
| the same, bulk_amp off | 22.40 mV | 24.01 mV | 6.73 % apart (row model_undershoot_off, <= 15 %) |
| settled VOUT at 0 and 5 mA, VIN 1.8 and 1.6 V, largest difference over 1.2 V | | | 0.0048 % (row model_settled, <= 0.2 %) |
| the model's own undershoot against the specification's limit | 21.89 mV | | row model_own_undershoot, <= 150 mV |
| trim step fitted to the divider's 32 taps | 0.249 % | | row model_trim_step, 0.2 to 0.3 % |

Fitted at tt (extracted run, the model bench's log): main_amp's DC gain 498 V/V at 50 uA and 502 V/V at
5 mA (about 54 dB), gain-bandwidth 28.9 / 25.1 MHz, gate over VOUT through CC 5.07 / 4.38 V/V with the
folded node's pole at 10.7 / 12.0 MHz, gate slew 15.8 V/us up and 15.5 V/us down; pass device gm
1.14 mS at 50 uA and 24.9 mS at 5 mA (22x over the step), its current within 3.0 % rms of the DC sweeps;
the well parks at 27 mV and is bounded at 199 mV, with a gain from FB of 3.0 V/V, its high-pass at 40 kHz
and its pole at 6.0 MHz; FB's pole 7.75 MHz; output capacitance 54.9 pF (load_cap's extraction, which
counts the MIM plates' overlap on top of the kit's model, and main_amp's VOUT pin). The step's model and
transistors differ by 6.75 % here against 2.79 % on the schematic; which extracted parasitic the model
leaves out was not run down in this release. Left out of the model: bulk_amp's floor servo (it acts when the gate
reaches its floor, as at ss_cold and VIN 1.6 V under heavy load), the current limit, CC's local loop
above its pole (the ringing near 60 to 120 MHz), main_amp outside saturation, temperature within a run, noise and mismatch (vos stands
in for the offset).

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
| pass_array | 424 um2 | drawn; its own configuration's `signoff run` of 2026-12-25, the layout of this release |
| main_amp | 16283 um2 | drawn; the same |
| bulk_amp | 14550 um2 | drawn; the same |
| fb_divider | 9993 um2 | drawn; the same |
| trim_comp | 10691 um2 | drawn; the same |
| load_cap | 29987 um2 | drawn; the same |
| bias | 1254 um2 | drawn; the same |
| the seven drawn blocks | 83182 um2 | their sum |
| trim_sar | 2432 um2 core (1125 um2 of cells) | the flow's routed block |
| floorplan, bounding box | 508.4 x 333.0 um = 169281 um2 | docs/plots/floorplan.py, the seven blocks and trim_sar's core placed as the regulator would be assembled, before a top level is drawn |

## Open items

Rows that stand in signoff/pending with their best figures (extracted run unless said):

- **pm_no_load, pm_span, pm_gate_0, pm_gate_min** (the margins): 44.25 / 45.01 / 42.06 deg at no load
  (tt / ss_cold / ff_hot), pm_span least 43.22 / 45.01 / 41.51, pm_gate_0 and pm_gate_min 44.40 at
  ff_hot, against 45. Met on the schematic (no load 51.8 / 52.1 / 49.7 deg); the drawn fb_divider's
  extraction and the wire loads between blocks took them under (footnote (1) above). Left for the next
  issue, "Margin wherever the regulator runs", which holds the margins on this circuit.
- **load_cap** (load_cap's own row, 43.5 to 56.9 pF at 1 MHz): 52.32 / 58.50 / 46.48 pF extracted. The
  extraction counts the MIM plates' overlap (about 2.3 pF at ss_cold) on top of the kit's MIM model; the
  schematic gives 56.175 pF at ss_cold (`signoff sim signoff/load_cap.toml load_cap_ac --schematic`).
  Open with a reason starting 'tool:'.
- **bulk_step_gain** (the project's row, >= 1.2 x less undershoot with bulk_amp on at 100 ns edges):
  0.999 / 0.999 / 0.999. Three recorded attempts reached at best 1.10 at tt, with 6 cycles of ringing and
  151 uA, not kept (design notes, Bulk modulation against a fast gate). The row carries out_of_reach, as
  the lead granted in the issue of the regulator over its whole operating range, and stays printed as
  unmet. The well path does earn its place in drive and PSRR at low VIN (above).
- **main_amp_gain** (the architecture's 60 dB budget, main_amp's own configuration): 54.3 / 53.5 /
  52.8 dB; seven recorded attempts (design notes, main_amp's DC gain; The gate's margin at middle loads
  (D6) and main_amp's gain); those that reached 60 dB took the gate loop's margins to 31 to 39 deg. The
  rows it served are met.
- Thin, though met: pm_no_load at ss_cold (45.0 deg), pm_gate_5m at tt (45.9 deg), iq_corners at ff_hot
  (138.8 of 140 uA), short_fwd at ss_cold (303 of 350 mV). The margins do not hold under mismatch (8
  samples a corner: the divider's least 39.5 to 48.7 deg, the gate loop's 41.5 to 48.8 deg) nor the gate
  loop's over the span at ss_cold (43.6 deg): scratch runs, design notes, The margins under mismatch and
  over the span; the next issue's rows.
- Start-up from EN to VOUT within 1 % takes 2.71 us at tt (no row): the bias charges the mirror gates,
  VOUT overshoots about 51 mV, and the enabling of I_MAX after EN kicks the bias line VBN and the gate
  (design notes, Start-up from EN).
