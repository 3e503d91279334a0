# Design review table

Each finding of the design review of the architecture plan (R1 to R10), each case of the second review of the
plan, each finding of the design review of the first whole circuit (D1 to D6), each item that the drawn core's
closing note left open, each finding of the review runs of the model and trim logic, each finding of the
design review of the drawn core (F1 to F5), and the findings of the design review of the regulator over its
range (F3', G3, G5 to G7 and the blocks drawn in the release of the kept trim; G1, G2, G4, G8 and G9 in the
release of the margins), and the faults in the views that ship and in the conditions their figures name (V1,
V2, this release), with the test or run that shows it in this project and its result. Results name the run
that made them.

This release (the views that ship, the last section): "CI of 3a7fb0a" is `.ci/run` of that
commit on a clean clone (empty HOME, 8 cores; green, `make test` 3369 s); "scratch runs" are `signoff sim` of
one bench at the corners they name, every block extracted, on this release's circuit or, where said, on a copy
with a deck changed.

The release of the margins (margin wherever the regulator runs, the section before the last): "extracted run
of 2026-12-26" is `signoff run signoff/tobulkldo.toml` on a copy of that circuit's files (its netlists'
comments edited after it) (8 jobs on 8 cores; rows 1580 s, planted faults 379 s), all seven blocks extracted
with the floorplan's wire loads, and "block runs of 2026-12-26" `signoff run signoff/CELL.toml` of each block
on the same copy; "scratch run" is `signoff sim` of one bench while designing, with the blocks it names from
their netlists. The rows of the earlier sections cite the runs named below, of the circuits of their day.

The release of the kept trim (all seven blocks drawn): "extracted run" is `signoff run
signoff/tobulkldo.toml` of that circuit on 2026-12-25 (5 jobs on 8 cores), with all seven analog blocks
simulated from their extracted layouts (capacitance only) and the floorplan's wire loads on the nets between
them (the rows took 1403 s of wall time, the planted faults 286 s; build/signoff/tobulkldo/spec/table.md,
values.csv and the bench logs); "schematic run" is the same rows (`--only spec`) on a copy of the same
circuit whose configuration drops the seven layout keys, so that every block is simulated from its netlist,
the wire loads kept; "block runs" are `signoff run signoff/CELL.toml` of each drawn block, the same day;
"scratch run" is `signoff sim` of one bench while designing. Rows F3 and those of the section of the items
that issue built cite these.

Earlier rows cite the runs of the release before it (commit 8378895, with pass_array, main_amp and bulk_amp drawn
and the other blocks simulated from their netlists): "previous extracted run" is its `signoff run
signoff/tobulkldo.toml` (rows 1174 s on 8 cores), "vload run" its `signoff sim signoff/tobulkldo.toml vload`
at the three corners, and "previous clean-clone CI run" its `.ci/run` (empty HOME, 8 cores), which was green
(SIGNOFF OPEN, all that failed on the pending list; `make test` 1483 s; signoff/tobulkldo.toml 1320 s: the
rows 996 s, the planted faults 324 s, four of five caught and sense_sink_count_swapped the listed miss), its
figures equal to its extracted run's. Figures of still earlier circuits are named as such; this release's
figures for the same rows are in the README.

## Design review of the architecture plan

| id | finding | test or run in this project | result |
|---|---|---|---|
| R1 | well clamp against bulk gain | bulk_amp is a preamp behind a high-pass, driving a steering stage (I_MAX into R_W); the RDY delay holds I_MAX off until the loop regulates (C_W went with D4 and came back at 14 x 14 um for a short, F2); clamp bench overdrives FB from 0.3 to 0.9 V at every corner (row clamp_bound); step bench's well figure (locked row); startup bench's well figure (row startup_well); short bench (row short_fwd) | previous extracted run: clamp bound 211 / 238 / 182 mV (tt / ss_cold / ff_hot, limit 300) with R_W 43 um, after 299.4 mV at ss_cold with 45 um on an earlier circuit (design notes); step well forward bias at most 68 mV (limit 350); start-up at most 37 mV (limit 300); in a 1 Ohm short at most 304 mV at any instant (limit 350) |
| R2 | PSRR lost to a Miller capacitor on the gate | cascode compensation into main_amp's folded node, no capacitor on the gate; psrr bench (locked row, and row psrr_span over VIN and temperature); loop bench's gate-path gain at 10 kHz, 5 mA | previous extracted run: PSRR at 10 kHz 55.7 / 60.1 / 58.4 dB (limit 40), at least 45.9 dB over the span; gate-path gain at 10 kHz 48.3 / 47.5 / 48.3 dB (plan: 46) |
| R3 | gate slew through a large compensation capacitor | no Miller capacitor on the gate; step bench prints the gate's slew beside undershoot and settling (locked rows) | previous extracted run: gate slew 2.9 / 2.7 / 3.4 V/us (plan: 1); undershoot at most 29.3 mV, settling at most 0.121 us |
| R4 | pass leakage at ff_hot, no load, forward-biased well | pass device L 0.18 um (design notes); leak bench (row pass_leakage); trim bench's no-load point at ff_hot | previous extracted run: 0.30 uA at ff_hot with main_amp's output 128 mV below VIN and 0.22 V of well bias (limit 5); the trimmed error, no-load point included, at most 0.33 % at ff_hot |
| R5 | trim trials faster than VOUT can fall | trim at 2.5 mA after 3 us of settled reset; SETTLE 5 clocks at 1 MHz; trim bench with 8 mismatch samples at three corners (locked row) and whole_tt; the SAR's self-checking bench around the real-number model (locked row sar_bench), whose model's VOUT is discharged only by the load, the divider and main_amp's minimum load, with a search at the trim load and one at 50 uA, checking after every downward trial that VOUT never falls faster than those sinks allow | previous extracted run: trimmed error at most 0.36 / 0.34 / 0.33 %; whole_tt 0.19 %; SAR bench 0 failures in 20 cases (VOUT fell at 0.55 to 9.9 % of the sink limit, set by the gate loop). Found while building it: the plan's fall rates (the architecture, Budgets; this finding's failing case) are a thousand times low: 50 uA into 50 pF is 1 V/us, not 1.2 mV/us, and 2.5 mA about 50 V/us, not 50 mV/us; the trim at 2.5 mA and SETTLE 5 stand, now with margin. Reported to the lead (the plan is not the project's to edit) |
| R6 | main_amp input pair without headroom at ss_cold | pfet_01v8_lvt pair and tail, pair n-well on its tail; line bench at ss_cold (locked row) with the tail VSD (row tail_headroom); startup bench's VIN at which the loop holds (row startup_alive) | previous extracted run: line 0.031 % at ss_cold; tail VSD 241 mV at ss_cold, VIN 1.6 V (plan: 100); loop holds from VIN 1.282 V at ss_cold (plan: 1.3), after the divider's switches became nfet_01v8_lvt (design notes) |
| R7 | comparator hold latch undefined between strobes | CMP_RST forces the hold latch and CMP_OUT low; every bench starts from reset; iq bench (locked row) with the comparator in reset; trim bench prints CMP_OUT before the first strobe; comparator bench prints OUT under reset | previous extracted run: quiescent current 133.8 uA at tt (limit 160; main_amp 59.0, minimum load 19.7, bulk_amp 35.9, bias 6.4 with the bench's 2 uA, divider 12.3 uA); comparator's share 0.06 nA; CMP_OUT before the first strobe at most 2.2 nV in every trim sample (cmp_pre_v in the trim logs) |
| R8 | n-well capacitance absent from the schematic | first a 150 fF wire load on WELL in ldo_core; pass_array drawn (own n-well, WELL tap ring), the wire load removed, every whole-circuit bench simulates the extracted pass_array | previous extracted run: pass_array's extracted netlist (cells.spice in each bench folder) holds 49.9 fF from WELL to VSS, against the 150 fF it stood for (plus 21 fF from WELL to S, D and G); loop and step rows met with it |
| R9 | whole-circuit runs too slow for CI | the comparator fires only on the SAR's five strobes; trim runs from an operating point with reset held, one transient, static holds; comparator bench 221 strobes at 10 MHz over +-8 mV; `make test` prints each configuration's wall time | previous extracted run: the rows took 1174 s of wall time on 8 cores with 23 benches, the span rows' 27 points a deck among them; .ci/run prints each configuration's wall time (the previous clean-clone CI run's times are in the README) |
| R10 | linear model cannot track the step's undershoot | model/ldo_model.sv: the pass current as a fitted I(VSG, VSD, VSW) (EKV form with a fitted exponent), main_amp's measured DC transfer (finite gain, systematic offset, line term), its gain-bandwidth, the fast path through CC and its slew limit, fitted at the gates of 50 uA and 5 mA and interpolated; the well path with its high-pass, gain, pole and hard bound; the model bench (benches/model.py) fits every parameter from block runs at the corner and compares the same step on the transistors (locked row model_undershoot; rows model_undershoot_off, model_own_undershoot) | previous extracted run: undershoot 22.18 mV in the model against 22.87 mV on the transistors, 3.03 % (limit 15, aim 5); bulk_amp off 22.73 against 23.43 mV, 2.98 %; the pass fit 3.0 % rms with gm rising 22x from 50 uA to 5 mA, gm within 0.7 % at both gates |

## Second review of the plan

| case | what the review found | state | where |
|---|---|---|---|
| 1 | The plan's model settles to the same VOUT at 0 and 5 mA and at VIN 1.6 and 1.8 V, because its gate path is an ideal integrator; the transistors shift (0.2% load and 0.2% line in the plan's budget), and only the undershoot compares the two. | built: the model takes main_amp's measured DC transfer (its finite gain, systematic offset and line term, fitted at VIN 1.8 and 1.6 V) and the pass device's VSD term; the model bench compares its settled VOUT with the transistors' at 0 and 5 mA and at VIN 1.6 and 1.8 V (row model_settled, max 0.2 %) | previous extracted run: at most 0.0048 % apart (5 mA, 1.6 V); 0.0001 % at no load and 1.8 V |

## Design review of the first whole circuit

| id | finding | test or run in this project | result |
|---|---|---|---|
| D1 | the well path is inert: the gate, through CC, acts about 40 times harder | bulk_amp redesigned: FB into the preamp through a high-pass (its corner 10 to 83 kHz), the well parked near zero forward bias, a floor servo that drives the well to its bound when main_amp's output reaches its floor, no C_W; fast bench, both modes (row bulk_step_gain); drive bench (row bulk_drive_gain); park bench, 30 samples (row well_park); step bench, both modes | previous extracted run: bulk_step_gain 1.000 / 0.999 / 1.000 (limit 1.2), **not met**, recorded as out of reach with three attempts as the issue of the regulator over its whole operating range granted (best 1.10 at tt, not kept; design notes, Bulk modulation against a fast gate); bulk_drive_gain 1.142 at ss_cold (limit 1.12; 11.32 against 9.92 mA); well_park 11.5 to 56.7 mV over 30 samples (limit 0 to 100); clamp bench well gain from FB 2.9 / 3.8 / 1.5 V/V, pole 11.1 / 9.7 / 14.2 MHz; 1 us step 22.9 mV on, 23.4 mV off at tt |
| D2 | mismatch not drawn device by device; the untrimmed spread fills the trim span | matched devices with mult equal to m or as separate instances; main_amp's sinks fifteen 4/2 units a side (120 um2), tail 16 uA at L 4; park bench, 30 samples at tt (rows untrimmed_3sigma, untrimmed_mean); psrr bench, 30 samples at 1.6 V and 0 C (row psrr_mismatch) | previous extracted run: untrimmed error mean -0.15 % (limit +-0.5), mean +- 3 sigma -2.11 to +1.82 % (limit 2.5); trim codes 12 to 20 in the trim bench's 24 samples; PSRR at 10 kHz 44.0 to 51.2 dB over 30 samples (limit 40) |
| D3 | the trim never held over temperature | trim bench's post-script holds the code that the SAR left at 27 C and reads VOUT at 2.5 mA, 5 mA and no load at 0 and 85 C (row trim_drift, 8 samples at tt) | previous extracted run: 0.09 to 0.39 % (limit 2) |
| D4 | enable steers the whole clamp into the well; C_W slows it | C_W removed; the RDY delay holds I_MAX off until the loop regulates; C_W back at 14 x 14 um for a short (F2), with RDY still covering enable; startup bench (row startup_well); toggle bench, BULK_EN falling and rising under 5 mA (row toggle_fwd) | previous extracted run: start-up forward bias 26 / 24 / 37 mV (limit 300); toggle forward bias 27 / 167 / 25 mV (limit 350), VOUT dip 30 / 37 / 39 mV |
| D5 | the lowest margin rests on a pole that the drawn layout moves | the loop bench on the extracted blocks, the no-load case first (locked row), and over VIN and temperature (row pm_span) | previous extracted run: no-load margin 48.3 / 49.0 / 46.1 deg, 50 uA 61.7 / 62.2 / 59.3, 5 mA 69.5 / 69.0 / 68.6 deg (limit 45); least over the span 47.2 / 49.0 / 45.4 deg |
| D6 | CC's local loop rings at about 60 MHz, and no bench breaks it | CX with RX (res_high_po 1.41 x 34 um) from OUT to the folded node, 20 uA branches, CC 34 x 34 um, VCN's capacitor in the bias (design notes); loopgate bench, Tian's probe at the pass gate (rows pm_gate_0, pm_gate_5m, pm_gate_min); fast bench (row ring_fast) with the output impedance at 5 mA printed | previous extracted run: gate margin no load 49.1 / 51.0 / 45.4 deg, 5 mA 45.8 / 48.7 / 49.3 deg (limit 45); least over the bench's seven loads (row pm_gate_min) 45.8 / 48.7 / 45.4 deg, met, by 0.4 deg at ff_hot (it stood pending at 38.5 deg on the drawn core); ringing 0.5 / 0.5 / 1 cycles (limit 3); output impedance peak 3.8 / 2.5 / 4.4 dB above the bare 50 pF near 119 MHz (review: 12 to 17 dB) |

## Items left open by the drawn core

The drawn core's closing note listed rows pending after three recorded attempts and margins that were
met but thin. Each is stated in the datasheet (Open items) with its figure in the previous extracted run.

| item | what was open | test or run in this project | result |
|---|---|---|---|
| bulk_step_gain | the well path moves the 100 ns step's undershoot by under 1 % (row limit 1.2 x) | fast bench, bulk_amp on and off (row bulk_step_gain, pending, out_of_reach) | previous extracted run: 1.000 / 0.999 / 1.000, **not met**; best of three recorded attempts 1.10 at tt, not kept (docs/attempts/; design notes, Bulk modulation against a fast gate); out_of_reach recorded as the issue of the regulator over its whole operating range granted; stated in the datasheet with the drive gain, where bulk modulation does earn its place (1.142 x at ss_cold) |
| pm_gate_min | the gate loop's least margin, at 0.5 mA (row limit 45 deg) | loopgate bench over seven loads (row pm_gate_min); three new recorded attempts on the currents as designed (design notes, The gate's margin at middle loads (D6) and main_amp's gain) | previous extracted run: 45.8 / 48.7 / 45.4 deg, met, after RX (res_high_po 34 um) in series with CX and VCN's capacitor; taken off the pending list |
| main_amp_gain | main_amp's DC gain against the architecture's 60 dB budget | main_amp's own configuration, DC gain bench (pending); three new recorded attempts | block run: 54.3 / 53.5 / 52.8 dB (45.4 / 42.2 / 47.2 on the drawn core); seven recorded attempts; those that reached 60 dB took pm_gate_0 to 31 to 39 deg; the model bench's fitted DC gain 498 to 502 V/V (54 dB) at tt; pending, stated in the datasheet |
| quiescent current | 156.7 uA of the 160 uA limit | iq bench (locked row, and row iq_corners), with each block's share and with BULK_EN low | previous extracted run: 133.8 uA at tt (met, 16 % margin), 128.4 / 138.8 uA at ss_cold / ff_hot (row limit 140); 98.3 uA with bulk_amp off, so bulk_amp costs 35.5 uA |
| clamp bound | 287 mV of the 300 mV row at ss_cold | clamp bench (row clamp_bound) | previous extracted run: 211 / 238 / 182 mV, met |
| PSRR | 44.8 dB at tt against 40 dB | psrr bench (locked row, rows psrr_span and psrr_mismatch), and with BULK_EN low | previous extracted run: 55.7 / 60.1 / 58.4 dB; at least 45.9 dB over the span; 55.6 dB at tt with bulk_amp off |
| ff_hot margins | no-load margin 50.0 deg, gate margin at no load 49.1 deg | loop and loopgate benches (locked row pm_no_load, rows pm_gate_0, pm_span) | previous extracted run: 46.1 and 45.4 deg at ff_hot, met but thinner than on the drawn core; the gate margin's loss to the bias at 1 uA is traced in the design notes (The bias at 1 uA took 3.4 deg of no-load gate margin at ff_hot), the no-load margin's was not traced; stated in the datasheet |
| start-up | EN to VOUT within 1 % 3.14 us at tt, against 0.91 us for the first whole circuit; no row | startup bench's settle_us, and a scratch run at tt with the bias nodes saved | previous extracted run: 2.67 / 2.94 / 2.39 us. Cause read in a scratch run on the drawn core (design notes, Start-up from EN): the 2 uA bias charges the larger mirror gates, VOUT overshoots about 50 mV, and RDY's switching of I_MAX kicks VBN, which pulls the gate and VOUT above the band. Not fixed here; stated in the datasheet |

## Review runs of the model and trim logic

| id | finding | test or run in this project | result |
|---|---|---|---|
| L1 | EN pulled low for 2 us in the middle of a search: done rose on code 24 (+1.9 %) at every corner, and only a new start recovered the right code | trim_sar has an en input that resets the search while EN is low (asynchronous assertion, release at the next clock edge); cosim_order's EN case; the SAR bench's EN case (locked row sar_bench); the planted logic fault sar_en_gates_start_only (EN only gating the start edge), which the SAR bench must catch | previous extracted run: SAR bench 0 failures in 20 cases, the EN case among them; the planted fault caught (faults check of the previous clean-clone CI run); cosim_order passes in `make test`; whole_tt code 16 and 0.19 % at tt |
| L2 | the reset must leave no unknown output | Icarus reset test from an X-initialised state (locked row reset_test), reset by rst_n and by en | previous extracted run: 0 unknown bits; all 57 register bits were X before reset |
| L3 | the search must close through the stock flow | logic/flow/flow.sh on sky130_fd_sc_hd, CORNERS slow fast, 5 % derate, clock 100 ns (locked rows flow_violations, flow_setup_slack, flow_hold_slack) | previous extracted run: 0 violations; setup slack 77.78 ns, hold slack 0.144 ns (removal from the release flop at the fast corner); 96 cells, 969.7 um2 of cells in a 2432.3 um2 core |
| L4 | a model fault must move a figure of the model | the planted circuit fault divider_shunt_half (a mistyped shunt length in fb_divider); the model bench fits the trim step to the divider's taps (row model_trim_step) | the model's trim step 0.249 % clean (previous extracted run), 0.193 % with the slip (the fault's own run in a faults-only run of this commit); caught in the faults check of the previous clean-clone CI run |
| L5 | the specification asks for two circuit slips; with main_amp drawn, the first issue's circuit slip became a layout slip (LVS) | the planted circuit fault bias_vcn_wl_swapped: the VCN diode's W and L swapped in bias, a block simulated from its netlist (locked row psrr_10k), remade against the bias at 1 uA | the fault's own run in a faults-only run of this commit: PSRR at 10 kHz 29.95 to 35.73 dB over the three corners (limit 40); caught in the faults check of the previous clean-clone CI run |

## Design review of the drawn core

| id | finding | test or run in this project | result |
|---|---|---|---|
| F1 | PSRR under 40 dB inside the specified conditions (36.0 dB at tt, 1.6 V, 0 C) | two changes: main_amp's sinks at their designed current (F4), with which its DC gain rose from about 45 to 54 dB (block runs: 45.4 dB at tt on the drawn core, 54.3 now), and PSRR at 10 kHz, flat below main_amp's pole (50 to 58 kHz in the model bench's fit), rose with it (the two were not separated by a run of their own); and main_amp's tail at L 4 um on its own 16/4 diode, so that VIN's ripple no longer reaches the gate through the folded halves' mismatch (design notes, Over the operating range, with the currents as designed); psrr and loop benches run VIN 1.6, 1.7, 1.8 V and 0, 27, 85 C inside each corner (rows psrr_span, pm_span); 30 mismatch samples at tt, 1.6 V, 0 C (row psrr_mismatch) | previous extracted run: psrr_span least 47.2 / 45.9 / 48.6 dB (limit 40, aim 43), all at VIN 1.6 V; pm_span least 47.2 / 49.0 / 45.4 deg (limit 45); psrr_mismatch 44.0 to 51.2 dB (limit 40); the locked PSRR row 55.7 / 60.1 / 58.4 dB. The floor servo's trip was not run under mismatch: at ss_cold, where the review found it engaged, PSRR with bulk_amp off (no well path at all) is 43.1 dB (limit 40); the span's other points were not run with bulk_amp off |
| F2 | a short on VOUT has no limit and drives the well past the clamp | current limit: pass_array's sense finger (1/240), main_amp's threshold sink of 24 bias units, its excess mirrored into the folded node; C_W 14 x 14 um from VIN to WELL; the floor servo held off while FB is far below VREF; short bench, 1 Ohm for 20 us with 10 ns edges under 50 uA and 5 mA (rows short_current, short_fwd, short_peak, short_recovery); vload bench, the datasheet's curve (row limit_onset); the planted fault sense_finger_long (sense finger at L 0.25 um in netlist and layout), which short_current must catch | previous extracted run: short_current 16.3 / 18.1 / 14.5 mA (limit 20), short_fwd 225 / 304 / 210 mV (limit 350), short_peak 1.241 / 1.212 / 1.247 V (limit 1.44), short_recovery 0.58 / 0.28 / 0.72 us (limit 2); vload run: limit_onset 11.09 / 11.23 / 10.07 mA (limit 7.5), 16.2 / 17.1 / 14.3 mA into 1 Ohm; bulk_drive_gain still met (1.142). The fault's own run: short_current 24.9 / 20.9 / 24.7 mA, caught. The earlier fault sense_sink_count_swapped (netlist only) is not caught, since main_amp is simulated from its layout: a listed miss in signoff/pending |
| F3 | the trim is not kept across an EN cycle: trim_sar reset its code to 16 whenever EN or rst_n was low | trim_sar gets a stored-code port (the SoC's fuses or non-volatile memory) and a select: TRIM = sel ? the search's result : stored, combinational, reset by neither EN nor rst_n; the result is readable; the SAR bench gets a stored code applied, the select changed with EN low and high, a search stored and applied, EN falling mid-search (22 cases); the whole-circuit trim bench co-simulates trim_sar, trims, stores the result through a register standing for the fuses, selects it, stops the clock, takes EN low for 10 us under a compliant 2.5 mA and reads VOUT at 0, 2.5 and 5 mA before and after (rows trim_kept, trim_kept_shift); the planted logic fault sar_stored_reset_by_en (EN and rst_n clearing the stored code's path) in two entries | extracted run: trim_kept 0.318 / 0.319 / 0.378 % (worst of 8 samples, tt / ss_cold / ff_hot, limit 2); trim_kept_shift 0.0006 / 0.0012 / 0.0000 % (limit 0.1); the code after the cycle equals the search's result at every corner and in every sample (16, 16, 17 without mismatch; 15 to 23 in the samples); SAR bench 0 failures in 22 cases; reset test 0 unknown bits; flow 0 violations, setup 77.43 ns, hold 0.134 ns, 108 cells; faults check: sar_stored_reset_by_en caught by sar_bench (437 failures) and by trim_kept_shift (3.94 to 4.18 %) |
| F4 | main_amp's sinks carried 1.32 times their current (8/4 units on a 4/2 diode) | every mirror at its reference's L: sinks fifteen 4/2 units, the tail on its own 16/4 diode, the limit's sink 4/2 units, minimum load 4/2 units; the bias's cascode references at 1 uA; header comments from the operating point; iq bench prints each block's share (row iq_corners); loopgate and fast benches at the new currents (rows pm_gate_0, pm_gate_5m, pm_gate_min, ring_fast) | previous extracted run: iq_corners 133.8 / 128.4 / 138.8 uA (limit 140; shares at tt: main_amp 59.0, minimum load 19.7, bulk_amp 35.9, bias 6.4, divider 12.3 uA); pm_gate_0 49.1 / 51.0 / 45.4, pm_gate_5m 45.8 / 48.7 / 49.3, pm_gate_min 45.8 / 48.7 / 45.4 deg (limit 45); ring_fast 0.5 / 0.5 / 1 cycles |
| F5 | the README's steering pair type and the datasheet's servo claim contradict the circuit | the README's blocks table read against the netlists; the datasheet's section on what bulk modulation buys rewritten from the operating points | README: bulk_amp's steering pair is nfet_01v8, as in the netlist; datasheet: the headroom that runs short at low VIN is the pass device's (VSD 0.40 V against a vdsat of 0.33 V, the review's operating point), main_amp's output cascode is not short of it; the claim that the servo keeps main_amp's output stage out of triode is gone |

## Design review of the regulator over its range (items this issue builds)

| id | finding | test or run in this project | result |
|---|---|---|---|
| F3', G5 | the trim row could not fail: untrimmed, its 8 samples sat 0.03 to 1.07 % from 1.2 V, so a part fallen back to code 16 read inside 2 % | the row trim_kept_shift judges VOUT's change through the EN cycle at three loads (at most 0.1 %, under half the divider's least step), at every corner without mismatch, with the code fed back on the stored-code port; the planted fault aimed at it too (entry sar_stored_reset_by_en_kept) | extracted run: 0.0006 / 0.0012 / 0.0000 % clean; the fault read 3.94 to 4.18 % (faults check), while the untrimmed samples of the same run sit 0.01 to 1.68 % from 1.2 V (a bound on VOUT alone would have passed a part that lost its code, as the review said) |
| G3 | a dead planted fault: sense_sink_count_swapped edited main_amp's netlist only, while the whole circuit simulates main_amp's extraction | the same slip (the limit's threshold sink typed 42 units for 24) made in analog/main_amp.spice and layout/main_amp.tcl, with `build = "make -C layout"`, under the same name; its listed miss taken off signoff/pending | extracted run, faults check: caught by short_current, 21.02 to 27.89 mA over the three corners (limit 20) |
| G6 | drawing a block kills the planted fault in its netlist (bias_vcn_wl_swapped, divider_shunt_half) | both remade as the same slip in the block's netlist and its layout script with `build = "make -C layout"` (VCN's diode W and L swapped in bias; the shunt's length halved in fb_divider), run on the regulator with all seven blocks extracted | extracted run, faults check: bias_vcn_wl_swapped caught by psrr_10k, 29.95 to 35.72 dB (limit 40); divider_shunt_half caught by model_trim_step, 0.193 % (0.2 to 0.3); every fault of the configuration caught (7 of 7 entries; the same in the faults check of the clean-clone CI run of commit 16e9bef), sense_finger_long 20.94 to 24.94 mA |
| G7 | wire loads on four nets only | the floorplan (docs/img/floorplan.png, docs/plots/floorplan.py) places the seven drawn blocks; every net between two blocks gets length x 86.9 aF/um in ldo_core and ldo_top (GATE, WELL, FB's two branches, VOUT's sense, SNS, IBIAS, VCN, VCP, VBP, EN, VREF, BULK_EN, T[4:0], STROBE, CMP_RST, CMP_OUT, VTARGET: 4.9 to 40.1 fF); the margin rows judged with them in place, with all seven blocks extracted | extracted run: pm_no_load 44.25 / 45.01 / 42.06 deg, pm_span least 43.22 / 45.01 / 41.51, pm_gate_0 49.46 / 52.44 / 44.40, pm_gate_min 45.91 / 48.61 / 44.40 (limit 45): under their limit at tt or ff_hot, in signoff/pending for the next issue. At ff_hot (loop bench, scratch runs of the same commit): fb_divider from its schematic 44.20 deg, without the wire loads 42.95 deg: the divider's extraction costs 2.1 deg and the wire loads 0.9 |
| part 2 | four blocks simulated from SPICE (fb_divider, trim_comp, load_cap, bias) | each drawn by one Magic script (layout/CELL.tcl) with its own configuration: DRC, LVS and one row (fb_divider: smallest and largest step; trim_comp: offset sigma over 30 samples; load_cap: capacitance at 1 MHz; bias: the reference current); layout keys in the whole-circuit configuration; fb_divider's layout fault divider_shunt_to_tap1 | block runs: fb_divider 0.2371 / 0.2600 % (limits 0.2 and 0.3), SIGNOFF PASS, fault caught by LVS; trim_comp 0.926 / 0.969 / 0.955 mV (limit 2), SIGNOFF PASS; bias 2.0000 uA at every corner, SIGNOFF PASS; load_cap 52.32 / 58.50 / 46.48 pF against 43.5 to 56.9, open in signoff/pending with a reason starting 'tool:' (Magic counts the plates' overlap on top of the MIM model; the schematic gives 56.175 pF at ss_cold). The extracted run's notes name no block as simulated from its netlist |

## Design review of the regulator over its range: margins and the current limit

| id | finding | test or run in this project | result |
|---|---|---|---|
| G1 | both loops' margins rested on three points: mismatch (divider loop 43.9 to 48.2 deg, gate loop 43.9 to 47.6 at ff_hot) and points between the corners (gate loop 43.6 deg at ss, 1.8 V, 0 C) took them under 45 | rows pm_mismatch and pm_gate_mismatch (8 fixed-seed samples at each corner), pm_gate_span (the gate loop over VIN 1.6 / 1.7 / 1.8 V and 0 / 27 / 85 C inside each corner, as pm_span does), pm_mismatch_span and pm_gate_mismatch_span (8 samples at the span's least point: ff, 1.6 V, 0 C and ss, 1.8 V, 0 C); the design: a feed-forward MIM in fb_divider (18 x 18 um), RX 24 um, main_amp's sinks at sixteen units paid by bulk_amp's preamp at six, so iq_corners keeps its room (design notes, Margin wherever the regulator runs) | extracted run of 2026-12-26, every margin row met: divider loop 57.3 / 61.4 / 53.1 deg at no load, least over the span 52.6 (ff, 1.6 V, 0 C), least of the samples 53.3 / 56.9 / 50.5, at the span's least point 48.6 to 59.4; gate loop 49.1 / 50.9 / 49.4, least over the span 46.8 (ss, 1.8 V, 0 C, 5 mA), least of the samples 47.2 / 47.3 / 46.7, at the span's least point 46.2 to 47.1 (under the 50 deg aim); iq_corners 133.1 / 128.5 / 137.8 uA |
| G2 | the limit not in control at ss_cold: the gate at its floor through a short, 21.05 mA at most from 1 us on | row short_imax_late (the largest VIN current from 1 us after the short begins, at most 20 mA); the short bench prints the gate's least value and its time below 0 V; the limit's excess into the gate itself at unit gain and, through XMLT, cutting main_amp's tail (whose imbalance holds the gate down in a short); XMLK sixteen 4/1 units, XMLR 0.42/2 | extracted run: short_imax_late 13.2 / 14.9 / 11.1 mA, short_current 13.2 / 14.9 / 11.0 mA, the gate through the short 0.50 / 0.17 / 0.64 V (short bench, 5 mA before it); limit_onset 10.4 / 11.0 / 8.85 mA (at least 7.5), bulk_drive_gain 1.14 (at least 1.12); the gate's least value at the short's edge -0.36 / -0.41 / -0.31 V, below 0 V for at most 13.5 ns (design note on the junction it forward-biases) |
| G4 | the netlists read like lab logs (main_amp: 105 comment lines for 33 devices) | each device's comment cut to its reason and the figure it sets in at most three lines, section comments at most three more; the attempts moved to the design notes (Attempts moved from the netlists' comments; main_amp's comments) | comment lines, read in each netlist: main_amp 105 to 57 (35 devices), bulk_amp 88 to 56, trim_comp 59 to 50, fb_divider 44 to 29, bias 21 to 19, pass_array 17 to 14, ldo_core 15 to 14, load_cap 9 to 6; every figure left in a comment is one of the extracted run or of a bench named beside it |
| G8 | limit and margin work share nodes and the last 1.2 uA | the limit first, then the margins; limit_onset, the short rows and bulk_drive_gain rerun after each change to the sinks, the gate and VBN (scratch runs in the design notes), and all rows in the extracted run; the quiescent split per block in the design notes and the README | extracted run: iq_corners 137.8 of 140 uA at ff_hot (was 138.8), split main_amp 63.3, minimum load 20.1, bulk_amp 33.0, bias 6.6, divider 14.0 uA; the trim logic's leakage at its fast, hot Liberty corner 0.757 uA (flow bench, sar_leak_ff_ua), counted in the datasheet's quiescent figure |
| G9 | the limit's own loop was never broken | limitloop bench: Tian's double injection at the pass gate (every loop through the gate passes there, the limit's among them), with 1 Ohm on VOUT and with a compliant load of 1.25 x the onset it finds at the corner; row pm_limit (at least 45 deg) | extracted run: pm_limit 50.8 / 53.5 / 59.2 deg; shorted 61.4 / 53.5 / 59.2 and compliant 50.8 / 88.9 / 60.0 deg (limitloop bench prints) |
| G9 (also) | the mismatch margin rows ran only at the corners | pm_mismatch_span and pm_gate_mismatch_span, 8 samples each at the span's least point, as psrr_mismatch does | extracted run: 48.6 to 59.4 deg and 46.2 to 47.1 deg, met |
| main_amp_gain | unmet after seven recorded attempts; out_of_reach granted by the issue | three attempt records (docs/attempts/main_amp_gain-1.md to -3.md) and out_of_reach on the row in main_amp's configuration; the row stays pending | block run of 2026-12-26: 52.7 / 51.9 / 51.4 dB, SIGNOFF OPEN (best figure 54.3 dB at tt with fifteen sink units) |
| faults | the limit's planted fault was typed against the old sink (42 for 24) | remade as the same kind of slip on the new sink: XMLK typed 26 units for 16, in the netlist and the layout script alike | extracted run, faults check: 7 of 7 entries caught; sense_sink_count_swapped by short_current, 21.69 mA at tt; sense_finger_long by short_current, 20.85 mA at tt |

## The views that ship, and the conditions behind figures (this release)

| id | finding | test or run in this project | result |
|---|---|---|---|
| V1 | the model shipped an older fit as defaults; an ideal ammeter sat in ldo_core | rows model_defaults_settled, wiring_levels; defaults written by model/set_defaults.py; SNS, SNSM a port pair | CI of 3a7fb0a: 0.0055 % (was 0.344), 0 elements; met |
| V2 | PSRR, line and start-up figures named too few conditions | the documents name EN held steady, 50 uA, the 50 us ramp, and the model's start-up omission | scratch runs, EN at VIN, ff_hot: 53.5 dB, 0.046 %; rows met |
