# tobulkldo

tobulkldo is a capacitor-less 1.2 V, 5 mA low-dropout regulator on SKY130 for the core supply of a
wireless biomedical implant SoC. It uses bulk modulation: a folded-cascode main amplifier drives the
gate of the PMOS pass device, a fast five-transistor preamplifier with a current-steering stage drives
the pass device's own n-well, a well clamp bounds the source-to-well forward bias, and a 5-bit SAR trim
with a StrongARM comparator removes the offset at production test. Every analog block is a hand-written
SPICE subcircuit on the sky130A kit; the trim search is synthesisable SystemVerilog.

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
| pass_array | analog/pass_array.spice | pfet_01v8, 240 um / 0.18 um, 48 fingers, body on WELL; drawn (layout/pass_array.tcl) |
| main_amp | analog/main_amp.spice | folded cascode, pfet_01v8_lvt pair (16 uA tail) and top devices, cascode compensation CC (34 x 34 um MIM) into the folded node, CX (18 x 18 um) from the output to it, 20 uA minimum load; drawn (layout/main_amp.tcl) |
| bulk_amp | analog/bulk_amp.spice | FB into a pfet_01v8_lvt preamp through a high-pass (22 x 22 um MIM, pseudo-resistor), nfet_01v8_lvt steering pair, R_W (res_high_po 1.41 x 43 um), a floor servo that drives the well to its bound when the gate reaches its floor, and an RDY delay that holds I_MAX off until the loop regulates; drawn (layout/bulk_amp.tcl) |
| fb_divider | analog/fb_divider.spice | 79 res_high_po units, 32 taps, 5-level nfet_01v8_lvt tree with local inverters |
| load_cap | analog/load_cap.spice | 40 cap_mim_m3_1 units, 50 pF at tt |
| trim_comp | analog/trim_comp.spice | StrongARM latch, nfet pair at 1.2 V, SR hold latch reset by CMP_RST |
| bias | analog/bias.spice | 2 uA diode and its mirrors, EN gating |
| ldo_core, ldo_top | analog/ldo_core.spice, analog/ldo_top.spice | wiring only, included by the benches |
| trim_sar | logic/trim_sar.sv | 5-bit search: reset to code 16 (by rst_n or EN low), five trials MSB first, SETTLE clocks, one strobe a trial; routed on sky130_fd_sc_hd by logic/flow/flow.sh: 96 cells, 969.7 um2 of cells in a 2432.3 um2 core (flow bench of the extracted run below) |
| ldo_model | model/ldo_model.sv | real-number SystemVerilog model of VOUT (load, line, trim code, enable, bulk enable), its parameters fitted from block runs by the model bench, benches/model.py |

### Drawn blocks

The core, pass_array, main_amp and bulk_amp, is drawn: one Magic Tcl script a block in layout/,
placing the kit's device generators (sky130::*_draw) with the matching each block needs.
`make build` writes their GDS to build/layout/ (not committed). Each has its own configuration of kind
analog (signoff/pass_array.toml, signoff/main_amp.toml, signoff/bulk_amp.toml) with DRC, LVS and one
row on the block alone; in the whole-circuit configuration every bench simulates their extracted
netlists (capacitance only). Areas as `signoff run` of each block's configuration prints them
(2026-12-25):

| block | area | matching | picture |
|---|---|---|---|
| pass_array | 381 um2 | 48 fingers in one row, symmetric about its axis, in its own n-well, WELL tap ring, VSS substrate ring | layout/pass_array.png |
| main_amp | 11796 um2 | input pair A B B A in one diffusion with dummies, in its own n-well on TAIL; sinks and sources interdigitated A B A B with dummies; cascodes A B B A | layout/main_amp.png |
| bulk_amp | 14011 um2 | preamp pair in its own n-well, its loads symmetric about the pair's axis; steering row S2 S2 S2 S1 S2 S2 S2 with dummies; R_W in its own guard ring | layout/bulk_amp.png |

The pictures are drawn by layout/png.py from build/layout/CELL.gds with KLayout's Python module.
bulk_amp's and main_amp's configurations each plant a layout fault (a patch to the block's script, in
tests/cases/faults/), which LVS catches.

## Tools the project needs

- `signoff`, the machine's sign-off command. It is the project's sign-off: `make test` ends with its
  verdict for each configuration in signoff/, and only a last line reading **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.
- ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog (iverilog), GNU make, Magic (the
  layout scripts), python3 (the trim bench's held-code step, benches/trim_drift.py, and the model
  bench, benches/model.py), OpenROAD-flow-scripts in FLOW_HOME with openroad and yosys (the trim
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

## Results

Two full runs of 2026-12-25, 8 cores, on the circuit and benches of this commit:
- **extracted**: `signoff run signoff/tobulkldo.toml` as `make test` calls it (969 s of wall time;
  SIGNOFF OPEN), with pass_array, main_amp and bulk_amp simulated from their extracted layouts
  (capacitance only) and bias, fb_divider, load_cap and trim_comp from their SPICE netlists, as the
  run's notes say. signoff's own table words its statuses "met on the schematic" in both runs;
- **schematic**: the same command on a scratch copy of this commit whose configuration has the three
  layout keys taken out (864 s).

The circuit is that of the drawn core's issue; its figures are the same in these runs as in that
issue's. The clean-clone CI runs (`.ci/run`, empty HOME, 8 cores) of commits bd4097c and 1b43122,
which hold this circuit, these benches and this logic, were green: `make test` took 1131 s and
1078 s; in the first, signoff/tobulkldo.toml took 1024 s (the planted faults 128 s), main_amp 80 s,
bulk_amp 10 s and pass_array 4 s. Their tobulkldo figures equal the extracted run's (all 1474
figures of the bench logs compared; only the flow's own wall time differs). The datasheet, docs/datasheet.md, gives every figure with the model's beside them and the
comparison with bulk_amp off.

Each cell gives schematic / extracted. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap
high), ff_hot (ff, 1.8 V, 85 C, res and cap low). Where a row runs mismatch samples, the cell gives
the worst sample, the sigma or the spread, as the row judges.

### The specification's rows

| row | limit | tt | ss_cold | ff_hot | status (extracted) |
|---|---|---|---|---|---|
| trimmed error, 0 to 5 mA, 8 mismatch samples (worst) | <= 2 % | 0.49 / 0.43 | 0.69 / 0.59 | 0.41 / 0.47 | met |
| line: VOUT at 1.6 V against 1.8 V, 5 mA | <= 2 % | 0.139 / 0.139 | 0.137 / 0.128 | 0.081 / 0.081 | met |
| undershoot, 50 uA to 5 mA in 1 us | <= 150 mV | 17.7 / 21.8 | 15.8 / 19.4 | 23.0 / 28.5 | met |
| undershoot, stretch (printed, not gated) | <= 100 mV | 17.7 / 21.8 | 15.8 / 19.4 | 23.0 / 28.5 | met |
| settling to 1 % from the step's start | <= 2 us | 0.035 / 0.075 | 0 (1) / 0.039 | 0.075 / 0.113 | met |
| well forward bias during the step | <= 350 mV | 54 / 59 | 62 / 68 | 45 / 45 | met |
| phase margin, no load | >= 45 deg | 58.3 / 54.2 | 61.7 / 58.1 | 54.4 / 50.0 | met |
| phase margin, 50 uA | >= 45 deg | 67.8 / 65.5 | 69.8 / 68.1 | 64.4 / 61.6 | met |
| phase margin, 5 mA | >= 45 deg | 73.2 / 72.6 | 73.2 / 71.6 | 71.2 / 70.2 | met |
| PSRR at 10 kHz, 5 mA | >= 40 dB | 44.8 / 44.8 | 46.0 / 46.5 | 55.5 / 55.6 | met |
| quiescent current, no load (tt only) | <= 160 uA | 156.6 / 156.7 | - | - | met |
| comparator offset sigma, 30 mismatch samples (trim_comp not drawn) | <= 2 mV | 0.96 / 0.96 | 0.98 / 0.98 | 1.01 / 1.01 | met |
| SAR self-checking bench around the model (no corner) | 0 failures | 0 / 0 (20 cases) | | | met |
| Icarus reset test (no corner) | 0 unknown bits | 0 / 0 | | | met |
| OpenROAD flow: violations, setup and hold slack (no corner; slow and fast Liberty, 5 % derate) | 0, >= 0, >= 0 | 0, 77.78 ns, 0.144 ns | | | met |
| model's undershoot against the transistors (tt) | <= 15 % | 1.14 / 5.39 % | - | - | met |

(1) At ss_cold on the schematic VOUT never leaves the 1 % band about its 5 mA value: its least value
lies 15.8 mV below the value before the step but only 9.1 mV (0.76 %) below its 5 mA value, which sits
6.7 mV lower (load regulation).

### The project's own rows

| row | limit | tt | ss_cold | ff_hot | status (extracted) |
|---|---|---|---|---|---|
| whole_tt: whole circuit trimmed by its own SAR, no mismatch | <= 2 % | 0.22 / 0.22 (code 17) | - | - | met |
| fb_divider smallest / largest step | 0.2 to 0.3 % | 0.237 / 0.260 | 0.237 / 0.260 | 0.237 / 0.260 | met (same in both runs) |
| fb_divider monotonic | 1 | 1 | 1 | 1 | met |
| main_amp tail VSD at VIN 1.6 V | >= 100 mV | 365 / 364 | 251 / 250 | 524 / 524 | met |
| well clamp bound, input overdriven both ways | <= 300 mV | 228 / 231 | 277 / 287 | 188 / 186 | met |
| pass leakage, gate at main_amp's highest output, 0.22 V well bias (ff_hot only) | <= 5 uA | - | - | 0.60 / 0.61 | met |
| well forward bias at enable and VIN ramp | <= 300 mV | 78 / 68 | 130 / 117 | 37 / 36 | met |
| lowest VIN at which the loop holds VOUT | <= 1.3 V | 1.194 / 1.194 | 1.280 / 1.282 | 1.191 / 1.191 | met |
| pm_gate_0: margin at no load, loop broken at the pass gate (D6) | >= 45 deg | 50.7 / 53.5 | 51.9 / 56.4 | 48.7 / 49.1 | met |
| pm_gate_5m: the same at 5 mA | >= 45 deg | 47.9 / 50.5 | 49.8 / 52.4 | 50.0 / 52.7 | met |
| pm_gate_min: the least over 0, 0.05, 0.2, 0.5, 1, 2, 5 mA | >= 45 deg | 32.6 / 38.5 | 32.9 / 38.7 | 33.4 / 39.1 | **not met**, pending (2) |
| ring_fast: cycles above 2 mV after 50 uA to 5 mA in 100 ns | <= 3 | 2.5 / 1.5 | 2.5 / 1.5 | 2.5 / 1.5 | met |
| bulk_step_gain: undershoot bulk_amp off / on, 100 ns edges | >= 1.2 | 1.005 / 1.001 | 1.003 / 1.001 | 1.005 / 1.001 | **not met**, pending (3) |
| bulk_drive_gain: largest load within 2 %, on / off, VIN 1.6 V (ss_cold only) | >= 1.12 | - | 1.155 / 1.155 | - | met |
| well_park: quiescent VIN - WELL, 30 mismatch samples at tt | 0 to 100 mV | 11.4 to 64.9 / 10.5 to 48.7 | - | - | met |
| untrimmed_3sigma: mean +- 3 sigma of the untrimmed error, 30 samples at tt | <= 2.5 % | -2.15 to 1.27 / -1.82 to 1.07 | - | - | met |
| untrimmed_mean: mean of the same | +-0.5 % | -0.44 / -0.38 | - | - | met |
| toggle_fwd: VIN - WELL while BULK_EN falls and rises under 5 mA | <= 350 mV | 28 / 28 | 155 / 179 | 25 / 25 | met |
| trim_drift: code trimmed at 27 C held, 0 and 85 C, 8 samples at tt (worst) | <= 2 % | 0.66 / 0.51 | - | - | met |
| model_undershoot_off: the model's undershoot against the transistors', bulk_amp off (tt) | <= 15 % | 1.40 / 5.32 | - | - | met |
| model_settled: settled VOUT, model against transistors, 0 and 5 mA, VIN 1.6 and 1.8 V (tt) | <= 0.2 % | 0.013 / 0.012 | - | - | met |
| model_own_undershoot: the model's own undershoot of the specified step (tt) | <= 150 mV | 17.5 / 20.7 | - | - | met |
| model_trim_step: the model's trim step, fitted to the divider's taps (tt) | 0.2 to 0.3 % | 0.249 / 0.249 | - | - | met |

(2) Least at 0.5 mA, where CC's local loop crosses near 30 MHz; three recorded attempts (design
notes, The gate's margin at middle loads) traded it against the fast undershoot and the 5 mA margin.
Best figure kept 38.5 deg (extracted, tt). The ringing it would show after the step is ring_fast's.

(3) The well path does not earn its place on a fast load step: the gate, moved through CC, sets the
undershoot in the first ten nanoseconds. Best figure in three recorded attempts 1.10 at tt (not kept:
6 cycles of ringing and 151 uA); as built 1.00 (design notes, Bulk modulation against a fast gate).
Where it does earn its place is drive at low VIN: 1.155 x the load at ss_cold (10.38 against
8.99 mA).

Each drawn block's own configuration (`signoff run signoff/CELL.toml`, 2026-12-25; DRC and LVS clean;
the planted layout faults of bulk_amp and main_amp caught):

| block | row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| pass_array | on-current at the sizing point: gate 0.25 V, drain 1.224 V, source and well at VIN | >= 6 mA | 16.7 | 6.69 | 20.2 | met, SIGNOFF PASS |
| bulk_amp | clamp bound with the floor drive on | <= 300 mV | 200.6 | 217.5 | 179.0 | met, SIGNOFF PASS |
| main_amp | DC gain (architecture's budget) | >= 60 dB | 45.4 | 42.2 | 47.2 | **not met**, pending (4) |

(4) Four recorded attempts (design notes, main_amp's DC gain); 61.2 dB was reached at tt at the cost of
38 deg of no-load margin at ff_hot. The whole loop's rows that the budget served (PSRR, line,
trimmed error) are met.

### Other figures of the extracted run (printed by the benches, no row)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed error, 8 trim samples (least to largest), % | 0.07 to 1.03 | 0.01 to 1.16 | 0.02 to 1.07 |
| trim codes reached, 8 samples | 15 to 20 | 15 to 20 | 15 to 20 |
| loop crossover, no load / 5 mA, MHz | 2.48 / 2.49 | 2.25 / 2.22 | 2.47 / 2.53 |
| gain margin, no load / 50 uA / 5 mA, dB | 12.8 / 15.5 / 27.7 | 13.4 / 15.7 / 28.8 | 9.9 / 15.6 / 29.1 |
| gate path alone: loop gain at 10 kHz, 5 mA, dB | 48.2 | 46.2 | 48.4 |
| gate slew during the step, V/us | 3.2 | 2.9 | 3.6 |
| overshoot at the 5 mA to 50 uA release, mV | 27.4 | 27.5 | 33.1 |
| quiescent well forward bias (clamp bench, FB = VREF), mV | 27 | 30 | 25 |
| well gain from FB, V/V; its high-pass corner, kHz; its pole, MHz (clamp bench) | 2.9; 38; 12.1 | 3.8; 10; 10.7 | 1.5; 83; 15.8 |
| well forward bias with the gate at its floor (clamp bench), mV | 201 | 218 | 179 |
| start-up: EN to VOUT within 1 %, us | 3.14 | 3.44 | 2.80 |
| 1 us step, bulk_amp on / off: undershoot, mV | 21.8 / 22.6 | 19.4 / 20.0 | 28.5 / 29.2 |
| 1 us step, bulk_amp on / off: settling to 1 %, us | 0.075 / 0.085 | 0.039 / 0.043 | 0.113 / 0.111 |
| 100 ns step, bulk_amp on / off: undershoot, mV | 77.9 / 78.0 | 69.9 / 69.9 | 98.3 / 98.4 |
| 100 ns step: largest well forward bias, mV | 140 | 168 | 93 |
| output impedance at 5 mA: peak over the bare 50 pF, dB (near 79 MHz) | 1.3 | 0.0 | 2.0 |
| BULK_EN toggled under 5 mA: VOUT dip, mV | 24 | 36 | 26 |
| extracted WELL to VSS capacitance of pass_array (the 150 fF wire load it replaced) | 44.9 fF | | |

The well path's clamp, parking point, floor drive and start-up hold at every corner; what it does not
do is catch a fast load step before the gate: the first whole circuit's review asked for 1.2 x less
undershoot at 100 ns edges and the circuit gives 1.00 (above). The datasheet with these comparisons
is docs/datasheet.md.

## Layout of the repository

- analog/: one subcircuit a block; benches/: one ngspice deck a bench, and the model bench
  (benches/model.py with its decks benches/model_*.sp); model/: the real-number model of VOUT;
  logic/: trim_sar, its co-simulation wrapper, its self-checking bench around the model (tb_sar.sv),
  its reset test (tb_reset.sv) and its flow script (logic/flow/); signoff/: the configurations, the
  locked limits' copy and the pending list; tests/cases/: the project's own test inputs (the
  co-simulation order case, the planted faults); layout/: one Magic Tcl script a drawn block, its
  picture and the picture's generator; docs/: the datasheet, design notes, the design review table,
  the plot scripts (docs/plots/) and the plots they drew (docs/img/).
- Planted faults, each a patch in tests/cases/faults/ that signoff applies to a copy: in the circuit,
  bias_vcn_wl_swapped (W and L of the VCN diode swapped, which drops PSRR under its locked row) and
  divider_shunt_half (a mistyped shunt length in fb_divider, which moves the model's fitted trim step
  past its row); in the logic, sar_en_gates_start_only (EN only gating the start edge, which the SAR
  bench catches); in the layout, cc_on_wrong_fold (main_amp) and steer_to_vin (bulk_amp), which LVS
  catches.
