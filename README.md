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
              |   [ CC 1.8 pF: VOUT -> fold  ]<-------- own n-well (WELL)   ^       |
    FB -------+                                                          |       +-- load_cap 50 pF MIM
              +-->[ bulk_amp: 5T preamp -> steering I_MAX 20 uA in R_W ]-+       |
                   (the well clamp: VIN - WELL in [0, I_MAX x R_W])              |
    FB <------[ fb_divider: res_high_po string, 32 taps, nfet switch tree ]<-----+
                        ^ TRIM[4:0]
 VTARGET pad -->[ trim_comp: StrongARM + hold latch ]--CMP_OUT-->[ trim_sar (RTL) ]--> TRIM, DONE
 VOUT --------->[                                   ]<--STROBE---[                ]<-- CLK, RST_N, START
 IBIAS 2 uA --> bias --> tails, cascodes, I_MAX              (EN, BULK_EN gate the currents)
```

| block | file | what it is |
|---|---|---|
| pass_array | analog/pass_array.spice | pfet_01v8, 240 um / 0.18 um, 48 fingers, body on WELL |
| main_amp | analog/main_amp.spice | folded cascode, pfet_01v8_lvt pair and tail, cascode compensation into the folded node |
| bulk_amp | analog/bulk_amp.spice | pfet_01v8_lvt preamp with diode loads, nfet_01v8_lvt steering pair, R_W and C_W |
| fb_divider | analog/fb_divider.spice | 79 res_high_po units, 32 taps, 5-level nfet tree with local inverters |
| load_cap | analog/load_cap.spice | 40 cap_mim_m3_1 units, 50 pF at tt |
| trim_comp | analog/trim_comp.spice | StrongARM latch, nfet pair at 1.2 V, SR hold latch reset by CMP_RST |
| bias | analog/bias.spice | 2 uA diode and its mirrors, EN gating |
| ldo_core, ldo_top | analog/ldo_core.spice, analog/ldo_top.spice | wiring only, included by the benches |
| trim_sar | logic/trim_sar.sv | 5-bit search: reset to code 16, five trials MSB first, SETTLE clocks, one strobe a trial |

## Tools the project needs

- `signoff`, the machine's sign-off command. It is the project's sign-off: `make test` ends with its
  verdict for each configuration in signoff/, and only a last line reading **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.
- ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog (iverilog), GNU make; the
  sky130A kit under PDK_ROOT.

## Use

```
make          # builds the co-simulated SAR, then runs the whole-circuit trim bench at typical
make test     # builds, runs the project's logic case, then `signoff run` on each configuration
```

`.ci/run` installs what is missing and calls `make test`; it prints each configuration's wall time.

## Results

Every figure below is from the CI run, `signoff run signoff/tobulkldo.toml` as `make test` calls it,
on 2026-12-24 (its SIGNOFF OPEN verdict; build/signoff/tobulkldo/spec/table.md and the bench logs).
Every analog figure is from the schematic: no block is drawn yet, so none is extracted, and the
specification's "after extraction" is still open (signoff/pending). Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.6 V, 0 C, res and cap high), ff_hot (ff, 1.8 V, 85 C, res and cap low). Where a row runs
mismatch samples, the cell gives the worst sample or the sigma, as the row judges.

### The specification's rows

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trimmed error, 0 to 5 mA, 8 mismatch samples (worst) | <= 2 % | 0.29 | 0.39 | 0.39 | met on the schematic |
| line: VOUT at 1.6 V against 1.8 V, 5 mA | <= 2 % | 0.036 | 0.043 | 0.0047 | met on the schematic |
| undershoot, 50 uA to 5 mA in 1 us | <= 150 mV | 17.8 | 15.3 | 22.8 | met on the schematic |
| undershoot, stretch (printed, not gated) | <= 100 mV | 17.8 | 15.3 | 22.8 | met on the schematic |
| settling to 1 % from the step's start | <= 2 us | 0.065 | 0.031 | 0.101 | met on the schematic |
| well forward bias during the step | <= 350 mV | 128 | 140 | 116 | met on the schematic |
| phase margin, no load | >= 45 deg | 60.0 | 61.6 | 61.5 | met on the schematic |
| phase margin, 50 uA | >= 45 deg | 80.1 | 80.2 | 79.8 | met on the schematic |
| phase margin, 5 mA | >= 45 deg | 85.5 | 84.7 | 86.3 | met on the schematic |
| PSRR at 10 kHz, 5 mA | >= 40 dB | 56.2 | 47.0 | 51.0 | met on the schematic |
| quiescent current, no load (tt only) | <= 160 uA | 62.6 | - | - | met on the schematic |
| comparator offset sigma, 30 mismatch samples | <= 2 mV | 0.96 | 0.98 | 1.01 | met on the schematic |
| SAR self-checking bench around the model | 0 failures | pending | | | not built yet (comes with the model) |
| Icarus reset test | 0 unknown bits | pending | | | not built yet (comes with the SAR bench) |
| OpenROAD flow: violations, setup and hold slack | 0, >= 0, >= 0 | pending | | | not built yet (comes with the flow script) |
| model's undershoot against the transistors | <= 15 % | pending | | | not built yet (comes with the model) |
| every row after extraction | as above | pending | | | layouts not drawn yet |

### The project's own rows

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| whole_tt: whole circuit trimmed by its own SAR, no mismatch | <= 2 % | 0.12 (code 16) | - | - | met on the schematic |
| fb_divider smallest / largest step | 0.2 to 0.3 % | 0.237 / 0.260 | 0.237 / 0.260 | 0.237 / 0.260 | met on the schematic |
| fb_divider monotonic | 1 | 1 | 1 | 1 | met on the schematic |
| main_amp tail VSD at VIN 1.6 V | >= 100 mV | 424 | 303 | 595 | met on the schematic |
| well clamp bound, input overdriven both ways | <= 300 mV | 240 | 264 | 214 | met on the schematic |
| pass leakage, gate at main_amp's highest output, 0.22 V well bias (ff_hot only) | <= 5 uA | - | - | 0.116 | met on the schematic |
| well forward bias at enable and VIN ramp | <= 300 mV | 251 | 291 | 224 | met on the schematic |
| lowest VIN at which the loop holds VOUT | <= 1.3 V | 1.232 | 1.293 | 1.190 | met on the schematic |

### Other figures of the same run (printed by the benches, no row)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed error, 8 mismatch samples (least to largest), % | 0.26 to 2.74 | 0.31 to 3.20 | 0.17 to 2.51 |
| trim codes reached, 8 samples | 12 to 27 | 12 to 28 | 12 to 26 |
| loop crossover, no load / 5 mA, MHz | 2.09 / 2.19 | 1.84 / 1.92 | 2.06 / 2.30 |
| gain margin, no load / 50 uA / 5 mA, dB | 14.1 / 13.4 / 17.3 | 13.8 / 15.0 / 21.8 | 14.0 / 13.1 / 16.1 |
| gate path alone: loop gain at 10 kHz, 5 mA, dB | 46.8 | 45.6 | 47.2 |
| well path alone: DC loop gain K at no load | 2.40 | 2.89 | 1.73 |
| gate slew during the step, V/us | 4.8 | 4.4 | 5.4 |
| overshoot at the 5 mA to 50 uA release, mV | 20.7 | 19.5 | 25.5 |
| quiescent well forward bias (clamp bench, FB = VREF), mV | 117 | 129 | 105 |
| FB span steering the well from 10 % to 90 %, mV | 147 | 142 | 171 |
| start-up: EN to VOUT within 1 %, us | 0.91 | 0.70 | 0.87 |
| divider current at 1.2 V, uA | 12.3 | 11.1 | 13.9 |
| comparator decision at 3 mV overdrive (sample 1), ns | 8.8 | 11.6 | 9.0 |
| same step with bulk_amp off (BULK_EN low, well on VIN): undershoot, mV | 17.6 | 15.1 | 22.7 |
| same step with bulk_amp off: settling to 1 %, us | 0.065 | 0.031 | 0.099 |

The step bench runs the specified step twice, the second time with bulk_amp off. As first cut here,
the well path buys nothing measurable on that step: the gate loop's 2 MHz crossover already follows
a 1 us edge, and the well moves only about 25 mV during it (design notes). The datasheet with this
comparison is pending.

## Layout of the repository

- analog/: one subcircuit a block; benches/: one ngspice deck a bench; logic/: trim_sar and its
  co-simulation wrapper; signoff/: the configuration, the locked limits' copy and the pending list;
  tests/cases/: the project's own test inputs (the co-simulation order case, the planted faults);
  docs/: design notes and the design review table.
