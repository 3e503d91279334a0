# tobulkldo datasheet

Capacitor-less 1.2 V, 5 mA low-dropout regulator with bulk modulation, on SKY130 (sky130A), for the core
supply of a wireless biomedical implant SoC. A folded-cascode main amplifier drives the gate of a PMOS
pass device; a fast preamplifier with a current-steering stage drives the pass device's own n-well;
the steering stage is also the well clamp; a 5-bit successive-approximation trim with a StrongARM
comparator removes the offset at production test. A current limit on a sense finger of the pass device
holds a short on VOUT near 15 to 18 mA (extracted run, short bench). The 50 pF load capacitor is on chip.

## Where the figures come from

Every figure names one of these runs (2026-12-25, 8 cores, the circuit, benches and logic of this
commit):

- **extracted**: `signoff run signoff/tobulkldo.toml`, as `make test` calls it: pass_array, main_amp and
  bulk_amp simulated from their extracted layouts (capacitance only), bias, fb_divider, load_cap and
  trim_comp from their SPICE netlists (they are not drawn). The rows took 1174 s of wall time.
- **vload**: `signoff sim signoff/tobulkldo.toml vload` at the three corners, extracted, on the same
  commit: the DC sweep of VOUT against load into the current limit (row limit_onset).
- **model**: the model bench of the extracted run (`model` in the same run; benches/model.py): the
  real-number model model/ldo_model.sv with every parameter fitted from block runs at tt, in Icarus.
  The model is compared with the transistors at tt only, as the specification asks.
- **flow**: the OpenROAD flow bench of the extracted run (logic/flow/flow.sh).

No schematic run was made of this circuit: every transistor figure here is extracted.

The clean-clone CI run (`.ci/run`, empty HOME, 8 cores) of commit 8378895, which holds this circuit, these
benches and this logic, was green (SIGNOFF OPEN, all that failed on the pending list): `make test` took
1483 s; signoff/tobulkldo.toml 1320 s (the rows 996 s, the planted faults 324 s, four of five caught and
sense_sink_count_swapped the listed miss), main_amp 143 s, bulk_amp 7 s, pass_array 4 s. Its figures equal
the extracted run's (every value of values.csv and the printed figures of all 274 bench logs compared),
and its limit_onset equals the vload run's.

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.8 V,
85 C, resistors and capacitors low). VIN is the corner's supply. The span rows also run VIN 1.6, 1.7 and
1.8 V and 0, 27 and 85 C inside each corner's process, resistors and capacitors. Where a row runs
mismatch samples, the cell gives what the row judges (the worst sample, a sigma or a spread). A dash means
not run at that corner (the row names fewer corners).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.8 V | rectifier output; also supplies the comparator and the trim logic |
| VSS | ground | 0 V | substrate ground |
| VOUT | output | 1.2 V | regulated output, 0 to 5 mA; the 50 pF load capacitor is inside |
| VREF | input | 0.6 V | reference, from outside; draws no DC current |
| IBIAS | input | 2 uA | bias current into a diode nfet (counted in the quiescent current) |
| EN | input | VIN logic | 0: pass gate to VIN, well to VIN, amplifier currents off, trim search reset |
| BULK_EN | input | VIN logic | 0: bulk_amp off, well tied to VIN (a conventional LDO with the same pass device) |
| TRIM[4:0] | input | VIN logic | divider tap, 16 nominal; VOUT = 1.2 V x (1 + (code - 16) x 0.25 %); driven by trim_sar's trim output |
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

## Electrical characteristics: the specification's rows

Extracted run.

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| VOUT error after trim, 0 to 5 mA, 8 mismatch samples, worst | <= 2 % | 0.36 | 0.34 | 0.33 | met |
| line: VOUT at VIN 1.6 V against 1.8 V, 5 mA | <= 2 % | 0.040 | 0.031 | 0.020 | met |
| undershoot, 50 uA to 5 mA in 1 us | <= 150 mV (stretch 100) | 22.9; model 22.2 | 20.1 | 29.3 | met, stretch met |
| settling to 1 % from the step's start | <= 2 us | 0.093 | 0.073 | 0.121 | met |
| largest source-to-well forward bias during the step | <= 350 mV | 61 | 68 | 46 | met |
| phase margin, no load (loop broken at the divider) | >= 45 deg | 48.3 | 49.0 | 46.1 | met |
| phase margin, 50 uA | >= 45 deg | 61.7 | 62.2 | 59.3 | met |
| phase margin, 5 mA | >= 45 deg | 69.5 | 69.0 | 68.6 | met |
| PSRR at 10 kHz, 5 mA | >= 40 dB | 55.7 | 60.1 | 58.4 | met |
| quiescent current, 1.8 V, no load (tt) | <= 160 uA | 133.8 | - | - | met |
| comparator input offset, sigma of 30 mismatch samples (trim_comp not drawn) | <= 2 mV | 0.96 | 0.98 | 1.01 | met |
| SAR self-checking bench around the model: failures | 0 | 0 (20 cases) | | | met |
| Icarus reset test: X or Z output bits after reset | 0 | 0 | | | met |
| OpenROAD flow: route DRC and antenna violations | 0 | 0 | | | met |
| OpenROAD flow: worst setup slack, slow and fast corners, 5 % derate | >= 0 | 77.78 ns | | | met |
| OpenROAD flow: worst hold slack, slow and fast corners, 5 % derate | >= 0 | 0.144 ns | | | met |
| model's undershoot against the transistors' | <= 15 % | 3.03 % (22.18 against 22.87 mV) | | | met |

The logic rows run once, at no corner: the SAR bench and the reset test in Icarus, the flow at its own
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners.

## Over the operating range

The rows above are judged at the three corners. These rows (the project's) hold the main figures between
them: each deck runs, inside each corner's process, resistors and capacitors, VIN 1.6, 1.7 and 1.8 V and
0, 27 and 85 C, and the cell gives the least figure with the point where it fell. Extracted run.

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| PSRR at 10 kHz, 5 mA, least over the span (psrr_span) | >= 40 dB (aim 43) | 47.2 dB (1.6 V, 0 C) | 45.9 dB (1.6 V, 27 C) | 48.6 dB (1.6 V, 0 C) | met |
| phase margin at the divider, least over 0, 50 uA and 5 mA and the span (pm_span) | >= 45 deg | 47.2 deg (1.6 V, 0 C) | 49.0 deg (1.6 V, 0 C) | 45.4 deg (1.6 V, 0 C) | met |
| PSRR at 10 kHz, 5 mA, 1.6 V, 0 C, 30 mismatch samples, least to largest (psrr_mismatch) | >= 40 dB | 44.0 to 51.2 dB | - | - | met |
| no-load quiescent current (iq_corners) | <= 140 uA | 133.8 uA | 128.4 uA | 138.8 uA | met |

PSRR is least at VIN 1.6 V, where the pass device has the least headroom (VSD 0.40 V against a vdsat of
0.33 V at tt, 5 mA: the design review of the drawn core). At ss_cold, 1.6 V and 0 C it reads 60.1 dB with
bulk_amp on and 43.1 dB with it off, so there the well path carries about 17 dB of it; at 27 C in the same
process it reads 45.9 dB (bulk_amp on; the well's bias at that point was not printed by this run). Two
changes carry the row over the span. main_amp's sinks now carry their designed current, and its DC gain
rose from about 45 to 54 dB (main_amp's own configuration: 45.4 dB at tt on the drawn core, 54.3 dB now); PSRR at 10 kHz lies below main_amp's pole (50 to 58 kHz in the model
bench's fit) and rose with it (the two were not separated by a run of their own). And main_amp's tail is
at L 4 um: at VIN 1.6 V it has only about 0.24 to 0.32 V, and the shorter tail of the drawn core let
VIN's ripple into the common mode, which reaches the gate through the mismatch of the two folded halves
(design notes, Over the operating range, with the currents as designed). Over the span's 27 points (nine in each corner) PSRR runs from 45.9 to 77.0 dB.

## Current limit and short circuit

The sense finger in pass_array (1 um of the pass device's 240 um, same L, gate, source and well) carries
about 1/240 of the pass current; above a threshold set by 24 units of the bias diode, its excess is
mirrored into main_amp's folded node and pulls the gate towards VIN. It costs no current at no load (the
replica diode takes the minimum load's 20 uA) and 22.6 to 27.9 uA from VIN at 5 mA (vload run). C_W (14 x 14 um MIM)
from VIN to the well holds the well at fast VOUT edges, and the floor servo is held off while FB is far
below VREF.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| load at which VOUT is 2 % low (limit_onset) | >= 7.5 mA | 11.09 mA | 11.23 mA | 10.07 mA | vload |
| current into 1 Ohm, DC | | 16.16 mA | 17.07 mA | 14.30 mA | vload |
| 1 Ohm for 20 us, mean VIN current over its last 10 us, worse of 50 uA and 5 mA before it (short_current) | <= 20 mA | 16.3 mA | 18.1 mA | 14.5 mA | extracted, short bench |
| the same, peak VIN current as the short closes (10 ns edge) | | 55.8 mA | 44.1 mA | 59.5 mA | extracted, short bench |
| largest VIN - WELL at any instant, edges included (short_fwd) | <= 350 mV | 225 mV | 304 mV | 210 mV | extracted, short bench |
| VOUT's largest value after the short opens (short_peak) | <= 1.44 V | 1.241 V | 1.212 V | 1.247 V | extracted, short bench |
| from the opening until VOUT stays within 1 % (short_recovery) | <= 2 us | 0.58 us | 0.28 us | 0.72 us | extracted, short bench |

At ss_cold the gate sits at 0.09 V in a short, near its floor: there the pass device's own strength,
not the limit, sets the current. The limit sits above the load that bulk modulation's drive row needs
(11.32 mA at ss_cold, drive bench).

## Output error: untrimmed and trimmed

Extracted run.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| untrimmed error at code 16, 2.5 mA, 30 mismatch samples: mean | -0.15 % | - | - | park bench (row untrimmed_mean, limit +-0.5 %) |
| the same: mean - 3 sigma to mean + 3 sigma | -2.11 to +1.82 % | - | - | park bench (row untrimmed_3sigma, limit 2.5 %) |
| untrimmed error, the trim bench's 8 samples, least to largest (absolute) | 0.07 to 0.98 % | 0.07 to 1.01 % | 0.03 to 1.07 % | trim bench |
| trim codes that the SAR left, 8 samples | 12 to 20 | 12 to 20 | 13 to 20 | trim bench |
| trimmed error over 2.5 mA, 5 mA and no load, worst of 8 samples | 0.36 % | 0.34 % | 0.33 % | trim bench (locked row) |
| trimmed at 27 C, held, read at 0 and 85 C, worst of 8 samples | 0.39 % | - | - | trim bench's post-script (row trim_drift, limit 2 %) |
| no mismatch, trimmed by its own SAR (code 16) | 0.19 % | - | - | trim bench (row whole_tt) |

The trim span is -3.95 % to +3.76 % in steps of 0.237 to 0.260 % (divider bench, every corner). The
residual after trim is one step at most (the SAR lands on the side below the target), plus the
comparator's offset and the load regulation about the 2.5 mA trim load.

## What bulk modulation buys here

The same pass device with BULK_EN low (bulk_amp off, its well tied to VIN) is a conventional LDO.
Extracted run; cells read bulk_amp on / off.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us | 22.9 / 23.4 mV | 20.1 / 20.5 mV | 29.3 / 29.9 mV | step |
| settling to 1 %, 1 us edges | 0.093 / 0.099 us | 0.073 / 0.089 us | 0.121 / 0.119 us | step |
| undershoot, 50 uA to 5 mA in 100 ns | 70.7 / 70.7 mV | 62.2 / 62.2 mV | 88.8 / 88.8 mV | fast |
| settling to 1 %, 100 ns edges | 0.128 / 0.124 us | 0.129 / 0.129 us | 0.131 / 0.127 us | fast |
| largest load within 2 % of the no-load VOUT at VIN 1.6 V | - | 11.32 / 9.92 mA (1.142 x) | - | drive |
| PSRR at 10 kHz, 5 mA | 55.7 / 55.6 dB | 60.1 / 43.1 dB | 58.4 / 58.4 dB | psrr |
| quiescent current, no load | 133.8 / 98.3 uA | 128.4 / 95.6 uA | 138.8 / 101.6 uA | iq |
| area | bulk_amp 14550 um2 of a drawn core of 31257 um2 | | | layout |

On a load step bulk modulation buys nothing measurable: with cascode compensation the gate follows VOUT
through CC at about 4.4 to 5.1 V/V (the model bench's fit) within a few nanoseconds, while the well
path's gain from FB is about 3 V/V and its effect on the pass current is scaled by gmb/gm (0.28 V of
threshold per volt of well bias in the model's fit); the 100 ns step's undershoot moves by under 1 %
(row bulk_step_gain, not met, below). Where it earns its place is the slow, cold, low-VIN corner: with
the gate at its floor the floor servo forward-biases the well (217 mV in the drive bench), so the same
pass device carries 1.142 times the load within 2 %, and PSRR at 10 kHz and 5 mA is 60.1 dB where the
conventional LDO gives 43.1 dB. The headroom that runs short at low VIN is the pass device's: at VIN
1.6 V and 5 mA its VSD is about 0.40 V against a vdsat of 0.33 V (the design review of the drawn core, at
tt), and a forward-biased well lowers its threshold. main_amp's output stage is not what runs short: its
output cascode keeps 0.16 to 0.22 V of VDS against a vdsat of about 0.07 V (the same review's operating
points; not probed in this run). Its price is 35.5 uA of quiescent current at tt and 14550 um2.

## Plots

Drawn by the scripts in docs/plots/ (`make plots`) from the extracted run's output
(build/signoff/tobulkldo/spec, which holds the vload bench's run too); `make test` draws them again from
its own run into build/plots/.

- Load step, 50 uA to 5 mA in 1 us, bulk_amp on and off, three corners: docs/img/step.png
  (docs/plots/plot_step.py).
- The same step in 100 ns: docs/img/fast.png (docs/plots/plot_step.py --bench fast).
- Loop gain and phase at 0, 50 uA and 5 mA, loop broken at the divider, tt: docs/img/loop.png
  (docs/plots/plot_loop.py).
- PSRR against frequency at 5 mA, bulk_amp on and off, tt: docs/img/psrr.png (docs/plots/plot_psrr.py).
- The model's load step against the transistors', tt: docs/img/model_step.png (docs/plots/plot_model.py).
- VOUT and VIN - WELL against load from no load through the current limit to a 1 Ohm short, three corners,
  DC: docs/img/vload.png (docs/plots/plot_vload.py, from the vload bench). At ss_cold the floor servo
  forward-biases the well from about 4 to 14 mA, where the gate is at its floor; past 14 mA VOUT is far
  below regulation and the servo is held off.
- The drawn layouts: layout/pass_array.png, layout/main_amp.png, layout/bulk_amp.png (layout/png.py,
  from build/layout/CELL.gds).

![load step](img/step.png)
![loop gain](img/loop.png)
![PSRR](img/psrr.png)
![model against transistors](img/model_step.png)
![VOUT against load](img/vload.png)

## Other figures (extracted run; printed by the benches, most with no row)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop crossover, no load / 5 mA | 2.59 / 2.54 MHz | 2.51 / 2.36 MHz | 2.49 / 2.48 MHz |
| gain margin, no load / 50 uA / 5 mA | 9.9 / 14.9 / 26.7 dB | 10.3 / 15.0 / 26.4 dB | 8.8 / 15.0 / 28.9 dB |
| gate path alone: loop gain at 10 kHz, 5 mA | 48.3 dB | 47.5 dB | 48.3 dB |
| phase margin with the loop broken at the pass gate, no load / 5 mA (rows pm_gate_0, pm_gate_5m, >= 45) | 49.1 / 45.8 deg | 51.0 / 48.7 deg | 45.4 / 49.3 deg |
| the same, least over 0 to 5 mA (row pm_gate_min, >= 45) | 45.8 deg | 48.7 deg | 45.4 deg |
| ringing after the 100 ns step, cycles above 2 mV (row ring_fast, <= 3) | 0.5 | 0.5 | 1 |
| output impedance at 5 mA: peak over the bare 50 pF, near 119 MHz | 3.8 dB | 2.5 dB | 4.4 dB |
| gate slew during the 1 us step | 2.9 V/us | 2.7 V/us | 3.4 V/us |
| overshoot when 5 mA falls back to 50 uA in 1 us | 25.9 mV | 23.4 mV | 32.6 mV |
| VOUT at 5 mA, code 16, no mismatch (step bench) | 1.1978 V | 1.1974 V | 1.1964 V |
| line regulation at 5 mA | 2.4 mV/V | 1.9 mV/V | 1.2 mV/V |
| PSRR at 1 kHz / 100 kHz / 1 MHz, 5 mA | 55.7 / 55.0 / 31.6 dB | 60.7 / 54.4 / 29.9 dB | 58.5 / 56.4 / 29.7 dB |
| well clamp: largest VIN - WELL with FB overdriven both ways (row clamp_bound, <= 300 mV) | 211 mV | 238 mV | 182 mV |
| quiescent well forward bias; its gain from FB; high-pass corner; pole | 27 mV; 2.9 V/V; 38 kHz; 11.1 MHz | 30 mV; 3.8 V/V; 10 kHz; 9.7 MHz | 25 mV; 1.5 V/V; 83 kHz; 14.2 MHz |
| pass leakage, gate at main_amp's highest output, 0.22 V of well bias (row pass_leakage, <= 5 uA) | - | - | 0.30 uA |
| start-up: EN to VOUT within 1 %; its overshoot | 2.67 us; 55 mV | 2.94 us; 44 mV | 2.39 us; 67 mV |
| lowest VIN at which the loop holds VOUT (row startup_alive, <= 1.3 V) | 1.204 V | 1.282 V | 1.191 V |
| largest VIN - WELL at enable and VIN ramp (row startup_well, <= 300 mV) | 26 mV | 24 mV | 37 mV |
| BULK_EN toggled under 5 mA: VOUT dip; largest VIN - WELL (row toggle_fwd, <= 350 mV) | 30 mV; 27 mV | 37 mV; 167 mV | 39 mV; 25 mV |
| quiescent current's shares: main_amp from VIN; minimum load; bulk_amp; bias with the bench's 2 uA; divider | 59.0; 19.7; 35.9; 6.4; 12.3 uA | 58.4; 19.4; 33.0; 6.1; 11.1 uA | 59.6; 20.1; 37.7; 6.6; 14.0 uA |

## The real-number model

model/ldo_model.sv models VOUT from vin, iload, en, bulk_en, trim[4:0] and an injected offset vos, for
the chip's simulations. Its header gives its equations. Every parameter is fitted by the model bench
from block runs at the corner (pass_array's DC sweeps; main_amp on the pass gate, DC at VIN 1.8 and
1.6 V, AC at the gates of 50 uA and 5 mA, slew; fb_divider at all 32 codes; load_cap; the FB node, the
well's park point, gain, pole and bound); its defaults are the tt fit. Model bench of the extracted run:

| figure | model | transistors | row |
|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us, bulk_amp on | 22.18 mV | 22.87 mV | 3.03 % apart (locked row, <= 15 %; aim 5 %) |
| the same, bulk_amp off | 22.73 mV | 23.43 mV | 2.98 % apart (row model_undershoot_off, <= 15 %) |
| settled VOUT at 0 and 5 mA, VIN 1.8 and 1.6 V, largest difference over 1.2 V | | | 0.0048 % (row model_settled, <= 0.2 %) |
| the model's own undershoot against the specification's limit | 22.18 mV | | row model_own_undershoot, <= 150 mV |
| trim step fitted to the divider's 32 taps | 0.249 % | | row model_trim_step, 0.2 to 0.3 % |

Fitted at tt (extracted run, the model bench's log): main_amp's DC gain 498 V/V at 50 uA and 502 V/V at
5 mA (about 54 dB), gain-bandwidth 29.1 / 25.0 MHz, gate over VOUT through CC 5.08 / 4.38 V/V with the
folded node's pole at 10.3 / 11.6 MHz, gate slew 15.8 V/us up and 15.4 V/us down; pass device gm
1.14 mS at 50 uA and 24.9 mS at 5 mA (22x over the step), its current within 3.0 % rms of the DC sweeps;
the well parks at 27 mV and is bounded at 199 mV, with a gain from FB of 3.1 V/V, its high-pass at 40 kHz
and its pole at 6.0 MHz; output capacitance 52.6 pF. Left out of the model: bulk_amp's floor servo (it acts when the gate
reaches its floor, as at ss_cold and VIN 1.6 V under heavy load), the current limit, CC's local loop
above its pole (the ringing near 60 to 120 MHz), main_amp outside saturation, temperature within a run, noise and mismatch (vos stands
in for the offset).

## Trim logic

| figure | value | run |
|---|---|---|
| SAR bench: cases; failures | 20; 0 | extracted run, bench sar: 16 offsets from -33 to +33 mV (past both ends of the trim span), restart, reset and EN low mid-search, a search at 50 uA |
| reset test: X or Z output bits after reset (reset by rst_n and by en, from 57 X register bits) | 0 | extracted run, bench reset |
| flow: violations; setup and hold slack | 0; 77.78 ns and 0.144 ns | extracted run, bench flow, clock 100 ns |
| flow: cells; cell area; core area | 96; 969.7 um2; 2432.3 um2 | the same |

## Area

| block | area | source |
|---|---|---|
| pass_array | 424 um2 | drawn; its own configuration's `signoff run` of 2026-12-25, the layout of this commit |
| main_amp | 16283 um2 | drawn; the same |
| bulk_amp | 14550 um2 | drawn; the same |
| drawn core | 31257 um2 | the sum of the three |
| load_cap | 24700 um2 of MIM plates | not drawn: 40 units of 24.85 x 24.85 um; the array with its spacing is larger |
| trim_sar | 2432 um2 core (970 um2 of cells) | the flow's routed block |
| fb_divider, trim_comp, bias | not measured | not drawn |

The whole regulator is not drawn, so its area is not measured: the drawn core, the capacitor plates and
the routed trim logic come to 58,400 um2 before the divider, the comparator, the bias and the wiring
between blocks.

## Open items

Rows that stand in signoff/pending with their best figures, and margins that are met but thin (extracted
run unless said):

- **bulk_step_gain** (the project's row, >= 1.2 x less undershoot with bulk_amp on at 100 ns edges):
  1.000 / 0.999 / 1.000. Three recorded attempts reached at best 1.10 at tt, with 6 cycles of ringing and
  151 uA, not kept (design notes, Bulk modulation against a fast gate). The row carries out_of_reach, as
  the lead granted in the issue of the regulator over its whole operating range, and stays printed as
  unmet. The well path does earn its place in drive and PSRR at low VIN (above).
- **main_amp_gain** (the architecture's 60 dB budget, main_amp's own configuration): 54.3 / 53.5 /
  52.8 dB; seven recorded attempts (design notes, main_amp's DC gain; The gate's margin at middle loads
  (D6) and main_amp's gain); those that reached 60 dB took the gate loop's margins to 31 to 39 deg. The
  rows it served are met; PSRR is flat at about 55 dB from 1 kHz to 100 kHz at tt (docs/img/psrr.png).
- **sense_sink_count_swapped**, a planted fault of the current limit written against main_amp's netlist
  only: since main_amp is simulated from its extracted layout, the patched copy runs the clean circuit and
  the fault is not caught. It stays listed as a miss; the fault sense_finger_long, made in the schematic
  and the layout alike, is the one that short_current catches.
- Thin margins, met: the gate loop's margins, pm_gate_0 45.4 deg at ff_hot and pm_gate_5m 45.8 deg at tt
  (so pm_gate_min, pending until this release, is met by 0.4 deg); the no-load margin at the divider
  46.1 deg and pm_span 45.4 deg at ff_hot; iq_corners 138.8 of 140 uA at ff_hot; short_fwd 304 of 350 mV
  at ss_cold.
- Start-up from EN to VOUT within 1 % takes 2.67 us at tt (no row; 0.91 us for the first whole
  circuit): the bias charges the mirror gates, VOUT overshoots about 55 mV, and the enabling of I_MAX
  after EN kicks the bias line VBN and the gate (design notes, Start-up from EN). Not fixed in this
  release.
- The trim is not kept across an EN cycle (design review of the drawn core, F3): trim_sar resets its code
  to 16 when EN is low. Open for the next issue.
