# tobulkldo datasheet

Capacitor-less 1.2 V, 5 mA low-dropout regulator with bulk modulation, on SKY130 (sky130A), for the core
supply of a wireless biomedical implant SoC. A folded-cascode main amplifier drives the gate of a PMOS
pass device; a fast preamplifier with a current-steering stage drives the pass device's own n-well;
the steering stage is also the well clamp; a 5-bit successive-approximation trim with a StrongARM
comparator removes the offset at production test. The 50 pF load capacitor is on chip.

## Where the figures come from

Every figure names one of these runs (2026-12-25, 8 cores, the circuit, benches and logic of this
commit):

- **extracted**: `signoff run signoff/tobulkldo.toml`, as `make test` calls it: pass_array, main_amp and
  bulk_amp simulated from their extracted layouts (capacitance only), bias, fb_divider, load_cap and
  trim_comp from their SPICE netlists (they are not drawn). 969 s of wall time; SIGNOFF OPEN, with the
  two rows that fail on the pending list.
- **schematic**: the same command on a scratch copy of this commit whose configuration has the three
  layout keys taken out, so every block is simulated from its SPICE netlist. 864 s of wall time.
- **model**: the model bench of the extracted run (`model` in the same run; benches/model.py): the
  real-number model model/ldo_model.sv with every parameter fitted from block runs at tt, in Icarus.
  The model is compared with the transistors at tt only, as the specification asks.
- **flow**: the OpenROAD flow bench of the extracted run (logic/flow/flow.sh).

The clean-clone CI runs of commits bd4097c and 1b43122 (`.ci/run`, empty HOME) printed the same figures
as the extracted run: all 1474 figures of the bench logs compared, only the flow's own wall time
differs.

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.8 V,
85 C, resistors and capacitors low). VIN is the corner's supply. Cells read schematic / extracted.
Where a row runs mismatch samples, the cell gives what the row judges (the worst sample, a sigma or a
spread). A dash means not run at that corner (the row names fewer corners).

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
| TRIM[4:0] | input | VIN logic | divider tap, 16 nominal; VOUT = 1.2 V x (1 + (code - 16) x 0.25 %); driven by trim_sar |
| VTARGET | input | 1.2 V | tester pad, forced during trim only |
| STROBE | input | VIN logic | comparator clock, one pulse a decision (from trim_sar) |
| CMP_OUT | output | VIN logic | latched decision, 1 when VOUT > VTARGET |
| CMP_RST | input | VIN logic | forces the comparator's hold latch and CMP_OUT low (EN low or trim_sar in reset) |

trim_sar (logic/trim_sar.sv): clk (1 MHz trim clock), rst_n, en (the regulator's EN), start, cmp
(CMP_OUT) in; code[4:0] (TRIM), strobe (STROBE), done out. Reset, or EN low, gives code 16, strobe 0
and done 0; a start edge with EN high runs five trials MSB first, each held 5 clocks before its strobe;
done rises 30 clocks after the start edge with the code held until the next reset or start.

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

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| VOUT error after trim, 0 to 5 mA, 8 mismatch samples, worst | <= 2 % | 0.49 / 0.43 | 0.69 / 0.59 | 0.41 / 0.47 | met |
| line: VOUT at VIN 1.6 V against 1.8 V, 5 mA | <= 2 % | 0.139 / 0.139 | 0.137 / 0.128 | 0.081 / 0.081 | met |
| undershoot, 50 uA to 5 mA in 1 us | <= 150 mV (stretch 100) | 17.7 / 21.8; model 20.7 | 15.8 / 19.4 | 23.0 / 28.5 | met, stretch met |
| settling to 1 % from the step's start | <= 2 us | 0.035 / 0.075 | 0 (1) / 0.039 | 0.075 / 0.113 | met |
| largest source-to-well forward bias during the step | <= 350 mV | 54 / 59 | 62 / 68 | 45 / 45 | met |
| phase margin, no load (loop broken at the divider) | >= 45 deg | 58.3 / 54.2 | 61.7 / 58.1 | 54.4 / 50.0 | met |
| phase margin, 50 uA | >= 45 deg | 67.8 / 65.5 | 69.8 / 68.1 | 64.4 / 61.6 | met |
| phase margin, 5 mA | >= 45 deg | 73.2 / 72.6 | 73.2 / 71.6 | 71.2 / 70.2 | met |
| PSRR at 10 kHz, 5 mA | >= 40 dB | 44.8 / 44.8 | 46.0 / 46.5 | 55.5 / 55.6 | met |
| quiescent current, 1.8 V, no load (tt, from the schematic) | <= 160 uA | 156.6 / 156.7 | - | - | met |
| comparator input offset, sigma of 30 mismatch samples (trim_comp not drawn) | <= 2 mV | 0.96 / 0.96 | 0.98 / 0.98 | 1.01 / 1.01 | met |
| SAR self-checking bench around the model: failures | 0 | 0 (20 cases) | | | met |
| Icarus reset test: X or Z output bits after reset | 0 | 0 | | | met |
| OpenROAD flow: route DRC and antenna violations | 0 | 0 | | | met |
| OpenROAD flow: worst setup slack, slow and fast corners, 5 % derate | >= 0 | 77.78 ns | | | met |
| OpenROAD flow: worst hold slack, slow and fast corners, 5 % derate | >= 0 | 0.144 ns | | | met |
| model's undershoot against the transistors' | <= 15 % | 5.39 % (20.67 against 21.85 mV) | | | met |

(1) On the schematic at ss_cold VOUT never leaves the 1 % band about its 5 mA value: its least value lies
15.8 mV below the value before the step, but the 5 mA value itself sits lower (load regulation).

The logic rows run once, at no corner, and read the same in both runs: the SAR bench and the reset test in Icarus, the flow at its own
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners.

## Output error: untrimmed and trimmed

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| untrimmed error at code 16, 2.5 mA, 30 mismatch samples: mean | -0.44 / -0.38 % | - | - | park bench (row untrimmed_mean, limit +-0.5 %) |
| the same: mean - 3 sigma to mean + 3 sigma | -2.15 to +1.27 / -1.82 to +1.07 % | - | - | park bench (row untrimmed_3sigma, limit 2.5 %) |
| untrimmed error, the trim bench's 8 samples, least to largest (absolute) | 0.10 to 1.94 / 0.07 to 1.03 % | 0.15 to 2.45 / 0.01 to 1.16 % | 0.02 to 1.79 / 0.02 to 1.07 % | trim bench |
| trim codes that the SAR left, 8 samples | 13 to 24 / 15 to 20 | 13 to 26 / 15 to 20 | 13 to 23 / 15 to 20 | trim bench |
| trimmed error over 2.5 mA, 5 mA and no load, worst of 8 samples | 0.49 / 0.43 % | 0.69 / 0.59 % | 0.41 / 0.47 % | trim bench (locked row) |
| trimmed at 27 C, held, read at 0 and 85 C, worst of 8 samples | 0.66 / 0.51 % | - | - | trim bench's post-script (row trim_drift, limit 2 %) |
| no mismatch, trimmed by its own SAR (code 17) | 0.22 / 0.22 % | - | - | trim bench (row whole_tt) |

The untrimmed spread is wider on the schematic than extracted, as it was in the drawn core's runs; its
cause (how mismatch is drawn for the extracted devices against the schematic's) was not traced here.
The trim span is -3.95 % to +3.76 % in steps of 0.237 to 0.260 % (divider bench, every corner, both
runs). The residual after trim is one step at most (the SAR lands on the side below the target), plus
the comparator's offset and the load regulation about the 2.5 mA trim load.

## What bulk modulation buys here

The same pass device with BULK_EN low (bulk_amp off, its well tied to VIN) is a conventional LDO.
Extracted run; cells read bulk_amp on / off.

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us | 21.8 / 22.6 mV | 19.4 / 20.0 mV | 28.5 / 29.2 mV | step |
| settling to 1 %, 1 us edges | 0.075 / 0.085 us | 0.039 / 0.043 us | 0.113 / 0.111 us | step |
| undershoot, 50 uA to 5 mA in 100 ns | 77.9 / 78.0 mV | 69.9 / 69.9 mV | 98.3 / 98.4 mV | fast |
| settling to 1 %, 100 ns edges | 0.140 / 0.131 us | 0.144 / 0.139 us | 0.140 / 0.134 us | fast |
| largest load within 2 % of the no-load VOUT at VIN 1.6 V | - | 10.38 / 8.99 mA (1.155 x) | - | drive |
| PSRR at 10 kHz, 5 mA | 44.8 / 44.7 dB | 46.5 / 32.9 dB | 55.6 / 55.5 dB | psrr |
| quiescent current, no load | 156.7 / 121.1 uA | - | - | iq |
| area | bulk_amp 14011 um2 of a drawn core of 26188 um2 | | | layout |

On a load step bulk modulation buys nothing measurable: with cascode compensation the gate follows VOUT
through CC at about 5 V/V (the model bench's fit) within a few nanoseconds, while the well path's gain
from FB is about 3 V/V and its effect on the pass current is scaled by gmb/gm (0.28 V of threshold per
volt of well bias in the model's fit); the 100 ns step's undershoot moves by under 1 % (row
bulk_step_gain, not met, below). Where it earns its place is the slow, cold, low-VIN corner: with the
gate at its floor the floor servo forward-biases the well, so the same pass device carries 1.155 times
the load within 2 %, and PSRR at 10 kHz and 5 mA is 46.5 dB where the conventional LDO gives 32.9 dB
(under the 40 dB limit): the servo holds the gate near its trip, which keeps main_amp's output stage
out of triode (bulk_amp's netlist comments; the output stage was not probed in this run). Its price is 35.5 uA of
quiescent current and 14011 um2.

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
- VOUT against load from no load through the current limit to a 1 Ohm short, three corners, DC:
  docs/img/vload.png (docs/plots/plot_vload.py, from the vload bench). The picture in this commit is drawn
  from schematic runs (`signoff sim ... vload`), since pass_array, main_amp and bulk_amp changed after they
  were drawn: onset (VOUT 2 % low) 11.09 / 11.30 / 10.03 mA, 16.39 / 17.16 / 14.62 mA into 1 Ohm at
  tt / ss_cold / ff_hot. A 20 us short of 1 Ohm (short bench, schematic) draws 16.5 / 18.3 / 14.8 mA from
  VIN on average, keeps the well within 226 / 300 / 210 mV of forward bias, and VOUT peaks at 1.229 /
  1.202 / 1.238 V after it, back within 1 % in 0.62 / 0.23 / 0.71 us.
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
| loop crossover, no load / 5 mA | 2.48 / 2.49 MHz | 2.25 / 2.22 MHz | 2.47 / 2.53 MHz |
| gain margin, no load / 50 uA / 5 mA | 12.8 / 15.5 / 27.7 dB | 13.4 / 15.7 / 28.8 dB | 9.9 / 15.6 / 29.1 dB |
| gate path alone: loop gain at 10 kHz, 5 mA | 48.2 dB | 46.2 dB | 48.4 dB |
| phase margin with the loop broken at the pass gate, no load / 5 mA | 53.5 / 50.5 deg | 56.4 / 52.4 deg | 49.1 / 52.7 deg |
| the same, least over 0 to 5 mA (row pm_gate_min, not met) | 38.5 deg | 38.7 deg | 39.1 deg |
| ringing after the 100 ns step, cycles above 2 mV (row ring_fast, <= 3) | 1.5 | 1.5 | 1.5 |
| output impedance at 5 mA: peak over the bare 50 pF, near 79 MHz | 1.3 dB | 0.0 dB | 2.0 dB |
| gate slew during the 1 us step | 3.2 V/us | 2.9 V/us | 3.6 V/us |
| overshoot when 5 mA falls back to 50 uA in 1 us | 27.4 mV | 27.5 mV | 33.1 mV |
| VOUT at 5 mA, code 16, no mismatch (step bench) | 1.1945 V | 1.1920 V | 1.1940 V |
| line regulation at 5 mA | 8.3 mV/V | 7.6 mV/V | 4.8 mV/V |
| well clamp: largest VIN - WELL with FB overdriven both ways (row clamp_bound, <= 300 mV) | 231 mV | 287 mV | 186 mV |
| quiescent well forward bias; its gain from FB; high-pass corner; pole | 27 mV; 2.9 V/V; 38 kHz; 12.1 MHz | 30 mV; 3.8 V/V; 10 kHz; 10.7 MHz | 25 mV; 1.5 V/V; 83 kHz; 15.8 MHz |
| pass leakage, gate at main_amp's highest output, 0.22 V of well bias (row pass_leakage, <= 5 uA) | - | - | 0.61 uA |
| start-up: EN to VOUT within 1 % | 3.14 us | 3.44 us | 2.80 us |
| lowest VIN at which the loop holds VOUT (row startup_alive, <= 1.3 V) | 1.194 V | 1.282 V | 1.191 V |
| largest VIN - WELL at enable and VIN ramp (row startup_well, <= 300 mV) | 68 mV | 117 mV | 36 mV |
| BULK_EN toggled under 5 mA: VOUT dip; largest VIN - WELL (row toggle_fwd, <= 350 mV) | 24 mV; 28 mV | 36 mV; 179 mV | 26 mV; 25 mV |
| divider current at 1.2 V | 12.3 uA | 11.1 uA | 13.9 uA |

## The real-number model

model/ldo_model.sv models VOUT from vin, iload, en, bulk_en, trim[4:0] and an injected offset vos, for
the chip's simulations. Its header gives its equations. Every parameter is fitted by the model bench
from block runs at the corner (pass_array's DC sweeps; main_amp on the pass gate, DC at VIN 1.8 and
1.6 V, AC at the gates of 50 uA and 5 mA, slew; fb_divider at all 32 codes; load_cap; the FB node, the
well's park point, gain, pole and bound); its defaults are the tt fit. Model bench of the extracted run:

| figure | model | transistors | row |
|---|---|---|---|
| undershoot, 50 uA to 5 mA in 1 us, bulk_amp on | 20.67 mV | 21.85 mV | 5.39 % apart (locked row, <= 15 %; aim 5 %) |
| the same, bulk_amp off | 21.38 mV | 22.58 mV | 5.32 % apart (row model_undershoot_off, <= 15 %) |
| settled VOUT at 0 and 5 mA, VIN 1.8 and 1.6 V, largest difference over 1.2 V | | | 0.012 % (row model_settled, <= 0.2 %) |
| the model's own undershoot against the specification's limit | 20.67 mV | | row model_own_undershoot, <= 150 mV |
| trim step fitted to the divider's 32 taps | 0.249 % | | row model_trim_step, 0.2 to 0.3 % |

In the schematic run the same bench, fitted to the schematic blocks, read 17.53 mV in the model against
17.73 mV on the transistors (1.14 %), bulk_amp off 1.40 %, settled VOUT 0.013 %.

Fitted at tt (extracted run): main_amp's DC gain 176 V/V at 50 uA and 182 V/V at 5 mA (about 45 dB), gain-bandwidth
29.8 / 25.5 MHz, gate over VOUT through CC 5.35 / 4.56 V/V with the folded node's pole at 10.3 /
11.6 MHz, gate slew 16.8 V/us up and 15.3 V/us down; pass device gm 1.13 mS at 50 uA and 24.8 mS at
5 mA (25x over the step), its current within 3.0 % rms of the DC sweeps; the well parks at 27 mV and is
bounded at 191 mV, with a gain from FB of 3.0 V/V, its high-pass at 40 kHz and its pole at 8.2 MHz;
output capacitance 52.8 pF. Left out of the model: bulk_amp's floor servo (it acts when the gate
reaches about 0.3 V, as at ss_cold and VIN 1.6 V), CC's local loop above its pole (the ringing near
60 to 80 MHz), main_amp outside saturation, temperature within a run, noise and mismatch (vos stands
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
| pass_array | 381 um2 | drawn; its own configuration's `signoff run` of 2026-12-25 |
| main_amp | 11796 um2 | drawn; the same |
| bulk_amp | 14011 um2 | drawn; the same |
| drawn core | 26188 um2 | the sum of the three |
| load_cap | 24700 um2 of MIM plates | not drawn: 40 units of 24.85 x 24.85 um; the array with its spacing is larger |
| trim_sar | 2432 um2 core (970 um2 of cells) | the flow's routed block |
| fb_divider, trim_comp, bias | not measured | not drawn |

The whole regulator is not drawn, so its area is not measured: the drawn core, the capacitor plates and
the routed trim logic come to 53,300 um2 before the divider, the comparator, the bias and the wiring
between blocks.

## Open items

Rows that stand in signoff/pending with their best figures, and margins that are met but thin:

- **bulk_step_gain** (the project's row, >= 1.2 x less undershoot with bulk_amp on at 100 ns edges): 1.001
  at every corner, extracted. Three recorded attempts reached at best 1.10 at tt, with 6 cycles of
  ringing and 151 uA, not kept (design notes, Bulk modulation against a fast gate). The well path does
  earn its place in drive and PSRR at low VIN (above).
- **pm_gate_min** (the project's row, >= 45 deg, loop broken at the pass gate, least over seven loads):
  38.5 / 38.7 / 39.1 deg extracted (32.6 / 32.9 / 33.4 deg in the schematic run),
  least at 0.5 mA. Three recorded attempts (design notes, The gate's margin at middle loads). The
  locked margins at the divider and the ringing row are met.
- **main_amp_gain** (the architecture's 60 dB budget, main_amp's own configuration): 45.4 / 42.2 /
  47.2 dB; four recorded attempts (design notes, main_amp's DC gain). Its consequence is the flat PSRR
  of about 45 dB from 100 Hz to 100 kHz at tt (docs/img/psrr.png); the rows it served are met.
- Thin margins, met: quiescent current 156.7 of 160 uA; clamp bound 287 of 300 mV at ss_cold; PSRR
  44.8 dB at tt against 40 dB; no-load margin 50.0 deg and gate margin at no load 49.1 deg at ff_hot.
- Start-up from EN to VOUT within 1 % takes 3.14 us at tt (no row; 0.91 us for the first whole
  circuit): the bias charges the mirror gates for about 1.4 us, VOUT overshoots about 50 mV, and the
  enabling of I_MAX about 3 us after EN kicks the bias line VBN and the gate (design notes, Start-up
  from EN). Not fixed in this release.
