# Design review table

Each finding of the design review of the architecture plan (R1 to R10), each case of the second
review of the plan, each finding of the design review of the first whole circuit (D1 to D6), each item
that the drawn core's closing note left open, and each finding of the review runs of the model and trim
logic, with the test or run that shows it in this project and its result. Results name the run that
made them: "extracted run" is `signoff run signoff/tobulkldo.toml` of this commit on 2026-12-25, with
pass_array, main_amp and bulk_amp simulated from their extracted layouts (capacitance only) and the
other blocks from their SPICE netlists (969 s of wall time on 8 cores, 845 s of it the rows and 123 s
the planted faults; build/signoff/tobulkldo/spec/table.md, values.csv and the bench logs); "schematic
run" is the same command on a scratch copy of this commit whose configuration has the three layout
keys taken out, the same day; "scratch run" is `signoff sim` of one bench while designing. The circuit
is the one of the drawn core's issue: its figures in the extracted run are the same as that issue's. The
clean-clone CI runs of commits bd4097c and 1b43122 (`.ci/run` with an empty HOME) printed the same
figures as the extracted run (all 1474 figures of the bench logs compared; only the flow's own wall
time differs).

## Design review of the architecture plan

| id | finding | test or run in this project | result |
|---|---|---|---|
| R1 | well clamp against bulk gain | bulk_amp is a preamp behind a high-pass, driving a steering stage (I_MAX into R_W); the RDY delay holds I_MAX off until the loop regulates (C_W is gone); clamp bench overdrives FB from 0.3 to 0.9 V at every corner (row clamp_bound); step bench's well figure (locked row); startup bench's well figure (row startup_well) | extracted run: clamp bound 231 / 287 / 186 mV (tt / ss_cold / ff_hot, limit 300) with R_W 43 um, after 299.4 mV at ss_cold with 45 um (design notes); step well forward bias at most 68 mV (limit 350); start-up at most 117 mV (limit 300) |
| R2 | PSRR lost to a Miller capacitor on the gate | cascode compensation into main_amp's folded node, no capacitor on the gate; psrr bench (locked row); loop bench's gate-path gain at 10 kHz, 5 mA | extracted run: PSRR at 10 kHz 44.8 / 46.5 / 55.6 dB (limit 40); gate-path gain at 10 kHz 48.2 / 46.2 / 48.4 dB (plan: 46) |
| R3 | gate slew through a large compensation capacitor | no Miller capacitor on the gate; step bench prints the gate's slew beside undershoot and settling (locked rows) | extracted run: gate slew 3.2 / 2.9 / 3.6 V/us (plan: 1); undershoot at most 28.5 mV, settling at most 0.113 us |
| R4 | pass leakage at ff_hot, no load, forward-biased well | pass device L 0.18 um (design notes); leak bench (row pass_leakage); trim bench's no-load point at ff_hot | extracted run: 0.61 uA at ff_hot with main_amp's output 168 mV below VIN and 0.22 V of well bias (limit 5); the trimmed error, no-load point included, at most 0.47 % at ff_hot |
| R5 | trim trials faster than VOUT can fall | trim at 2.5 mA after 3 us of settled reset; SETTLE 5 clocks at 1 MHz; trim bench with 8 mismatch samples at three corners (locked row) and whole_tt; the SAR's self-checking bench around the real-number model (locked row sar_bench), whose model's VOUT is discharged only by the load, the divider and main_amp's minimum load, with a search at the trim load and one at 50 uA, checking after every downward trial that VOUT never falls faster than those sinks allow | extracted run: trimmed error at most 0.43 / 0.59 / 0.47 %; whole_tt 0.22 %; SAR bench 0 failures in 20 cases (46 falls checked: VOUT fell at 0.55 to 9.9 % of the sink limit, set by the gate loop). Found while building it: the plan's fall rates (the architecture, Budgets; this finding's failing case) are a thousand times low: 50 uA into 50 pF is 1 V/us, not 1.2 mV/us, and 2.5 mA about 50 V/us, not 50 mV/us; the trim at 2.5 mA and SETTLE 5 stand, now with margin. Reported to the lead (the plan is not the project's to edit) |
| R6 | main_amp input pair without headroom at ss_cold | pfet_01v8_lvt pair and tail, pair n-well on its tail; line bench at ss_cold (locked row) with the tail VSD (row tail_headroom); startup bench's VIN at which the loop holds (row startup_alive) | extracted run: line 0.128 % at ss_cold; tail VSD 250 mV at ss_cold, VIN 1.6 V (plan: 100); loop holds from VIN 1.282 V at ss_cold (plan: 1.3), after the divider's switches became nfet_01v8_lvt (design notes) |
| R7 | comparator hold latch undefined between strobes | CMP_RST forces the hold latch and CMP_OUT low; every bench starts from reset; iq bench (locked row) with the comparator in reset; trim bench prints CMP_OUT before the first strobe; comparator bench prints OUT under reset | extracted run: quiescent current 156.7 uA at tt (limit 160; main_amp's 60 uA and 20 uA minimum load and bulk_amp's 37 uA, design notes); CMP_OUT before the first strobe at most 2.2 nV in every trim sample (cmp_pre_v in the trim logs); comparator idle current under 1 nA |
| R8 | n-well capacitance absent from the schematic | first a 150 fF wire load on WELL in ldo_core; pass_array drawn (own n-well, WELL tap ring), the wire load removed, every whole-circuit bench simulates the extracted pass_array | extracted run: pass_array's extracted netlist (cells.spice in each bench folder) holds 44.9 fF from WELL to VSS, against the 150 fF it stood for (plus 21 fF of wiring from WELL to S, D and G); loop and step rows met with it |
| R9 | whole-circuit runs too slow for CI | the comparator fires only on the SAR's five strobes; trim runs from an operating point with reset held, one transient, static holds; comparator bench 221 strobes at 10 MHz over +-8 mV; `make test` prints each configuration's wall time | extracted run: `signoff run signoff/tobulkldo.toml` 853 s of wall time on 8 cores, with 16 benches and the three blocks extracted; .ci/run prints each configuration's wall time |
| R10 | linear model cannot track the step's undershoot | model/ldo_model.sv: the pass current as a fitted I(VSG, VSD, VSW) (EKV form with a fitted exponent), main_amp's measured DC transfer (finite gain, systematic offset, line term), its gain-bandwidth, the fast path through CC and its slew limit, fitted at the gates of 50 uA and 5 mA and interpolated; the well path with its high-pass, gain, pole and hard bound; the model bench (benches/model.py) fits every parameter from block runs at the corner and compares the same step on the transistors (locked row model_undershoot; rows model_undershoot_off, model_own_undershoot) | extracted run: undershoot 20.67 mV in the model against 21.85 mV on the transistors, 5.39 % (limit 15, aim 5: three recorded attempts, design notes, The real-number model); bulk_amp off 21.38 against 22.58 mV, 5.32 %; the pass fit 3.0 % rms with gm rising 25x from 50 uA to 5 mA, gm within 1.6 % at both gates |

## Second review of the plan

| case | what the review found | state | where |
|---|---|---|---|
| 1 | The plan's model settles to the same VOUT at 0 and 5 mA and at VIN 1.6 and 1.8 V, because its gate path is an ideal integrator; the transistors shift (0.2% load and 0.2% line in the plan's budget), and only the undershoot compares the two. | built: the model takes main_amp's measured DC transfer (its finite gain, systematic offset and line term, fitted at VIN 1.8 and 1.6 V) and the pass device's VSD term; the model bench compares its settled VOUT with the transistors' at 0 and 5 mA and at VIN 1.6 and 1.8 V (row model_settled, max 0.2 %) | extracted run: at most 0.012 % apart (5 mA, 1.6 V); 0.0004 % at no load and 1.8 V |

## Design review of the first whole circuit

| id | finding | test or run in this project | result |
|---|---|---|---|
| D1 | the well path is inert: the gate, through CC, acts about 40 times harder | bulk_amp redesigned: FB into the preamp through a high-pass (its corner 10 to 83 kHz), the well parked near zero forward bias, a floor servo that drives the well to its bound when main_amp's output reaches its floor, no C_W; fast bench, both modes (row bulk_step_gain); drive bench (row bulk_drive_gain); park bench, 30 samples (row well_park); step bench, both modes | extracted run: bulk_step_gain 1.001 / 1.001 / 1.001 (limit 1.2), **not met**, pending after three recorded attempts (best 1.10 at tt, not kept; design notes, Bulk modulation against a fast gate); bulk_drive_gain 1.155 at ss_cold (limit 1.12; 10.38 against 8.99 mA); well_park 10.5 to 48.7 mV over 30 samples (limit 0 to 100); clamp bench well gain from FB 2.9 / 3.8 / 1.5 V/V, pole 12 / 11 / 16 MHz; 1 us step 21.8 mV on, 22.6 mV off at tt |
| D2 | mismatch not drawn device by device; the untrimmed spread fills the trim span | matched devices with mult equal to m or as separate instances; main_amp's sinks and sources at four times the area, tail 16 uA; park bench, 30 samples at tt (rows untrimmed_3sigma, untrimmed_mean) | extracted run: untrimmed error mean -0.38 % (limit +-0.5), mean +- 3 sigma -1.82 to +1.07 % (limit 2.5); trim codes 15 to 20 in the trim bench's 24 samples |
| D3 | the trim never held over temperature | trim bench's post-script holds the code that the SAR left at 27 C and reads VOUT at 2.5 mA, 5 mA and no load at 0 and 85 C (row trim_drift, 8 samples at tt) | extracted run: 0.26 to 0.51 % (limit 2) |
| D4 | enable steers the whole clamp into the well; C_W slows it | C_W removed; the RDY delay holds I_MAX off until the loop regulates; startup bench (row startup_well); toggle bench, BULK_EN falling and rising under 5 mA (row toggle_fwd) | extracted run: start-up forward bias 68 / 117 / 36 mV (limit 300); toggle forward bias 28 / 179 / 25 mV (limit 350), VOUT dip 24 / 36 / 26 mV |
| D5 | the lowest margin rests on a pole that the drawn layout moves | the loop bench on the extracted blocks, the no-load case first (locked row) | extracted run: no-load margin 54.2 / 58.1 / 50.0 deg (schematic run 58.3 / 61.7 / 54.4), 50 uA 65.5 / 68.1 / 61.6, 5 mA 72.6 / 71.6 / 70.2 deg (limit 45) |
| D6 | CC's local loop rings at about 60 MHz, and no bench breaks it | CX from OUT to the folded node, 22-26 uA branches, CC 34 x 34 um (design notes); loopgate bench, Tian's probe at the pass gate (rows pm_gate_0, pm_gate_5m, pm_gate_min); fast bench (row ring_fast) with the output impedance at 5 mA printed | extracted run: gate margin no load 53.5 / 56.4 / 49.1 deg, 5 mA 50.5 / 52.4 / 52.7 deg (limit 45); least gate margin over the bench's seven loads (row pm_gate_min) 38.5 / 38.7 / 39.1 deg, **not met** (limit 45; schematic run 32.6 / 32.9 / 33.4), pending after three recorded attempts (design notes, The gate's margin at middle loads); ringing 1.5 / 1.5 / 1.5 cycles (limit 3); output impedance peak 1.3 / 0.0 / 2.0 dB above the bare 50 pF near 79 MHz (review: 12 to 17 dB) |

## Items left open by the drawn core

The drawn core's closing note listed rows pending after three recorded attempts and margins that were
met but thin. Each is stated in the datasheet (Open items) with its best figure.

| item | what was open | test or run in this project | result |
|---|---|---|---|
| bulk_step_gain | the well path moves the 100 ns step's undershoot by under 1 % (row limit 1.2 x) | fast bench, bulk_amp on and off (row bulk_step_gain, pending) | extracted run: 1.001 / 1.001 / 1.001, **not met**; best of three recorded attempts 1.10 at tt, not kept (design notes, Bulk modulation against a fast gate); stated in the datasheet with the drive gain, where bulk modulation does earn its place (1.155 x at ss_cold) |
| pm_gate_min | the gate loop's least margin, at 0.5 mA (row limit 45 deg) | loopgate bench over seven loads (row pm_gate_min, pending) | extracted run: 38.5 / 38.7 / 39.1 deg, **not met**; three recorded attempts (design notes, The gate's margin at middle loads); ringing after the 100 ns step 1.5 cycles (row ring_fast, met); stated in the datasheet |
| main_amp_gain | main_amp's DC gain against the architecture's 60 dB budget | main_amp's own configuration, DC gain bench (pending) | 45.4 / 42.2 / 47.2 dB in main_amp's configuration (both clean-clone CI runs, as in the drawn core's run); four recorded attempts; the loop's rows that the budget served are met; the model bench's fitted DC gain 176 to 182 V/V (45 dB) at tt; stated in the datasheet, with PSRR flat at about 45 dB from 100 Hz to 100 kHz as its consequence |
| quiescent current | 156.7 uA of the 160 uA limit | iq bench (locked row), and with BULK_EN low | extracted run: 156.66 uA (met, 2 % margin); 121.14 uA with bulk_amp off, so bulk_amp costs 35.5 uA; stated in the datasheet |
| clamp bound | 287 mV of the 300 mV row at ss_cold | clamp bench (row clamp_bound) | extracted run: 231 / 287 / 186 mV, met; stated in the datasheet |
| PSRR | 44.8 dB at tt against 40 dB | psrr bench (locked row), and with BULK_EN low | extracted run: 44.8 / 46.5 / 55.6 dB, met; 44.7 dB at tt with bulk_amp off; stated in the datasheet |
| ff_hot margins | no-load margin 50.0 deg, gate margin at no load 49.1 deg | loop and loopgate benches (locked row pm_no_load, row pm_gate_0) | extracted run: 50.0 and 49.1 deg at ff_hot, met; stated in the datasheet |
| start-up | EN to VOUT within 1 % 3.14 us at tt, against 0.91 us for the first whole circuit; no row | startup bench's settle_us, and a scratch run at tt with the bias nodes saved | extracted run: 3.14 / 3.44 / 2.80 us. Cause read in the scratch run (design notes, Start-up from EN): the 2 uA bias charges the larger mirror gates for about 1.4 us, VOUT overshoots about 50 mV, and RDY's switching of I_MAX kicks VBN by 4.5 mV, which pulls the gate 30 mV and VOUT 25 mV above the band at 5.06 us. Not fixed here (bulk_amp's layout would change); a scratch change (I_MAX switched by the RDY ramp) read 2.12 against 2.85 us on the schematic; stated in the datasheet |

## Review runs of the model and trim logic

| id | finding | test or run in this project | result |
|---|---|---|---|
| L1 | EN pulled low for 2 us in the middle of a search: done rose on code 24 (+1.9 %) at every corner, and only a new start recovered the right code | trim_sar has an en input that resets the search while EN is low (asynchronous assertion, release at the next clock edge); cosim_order's EN case; the SAR bench's EN case (locked row sar_bench); the planted logic fault sar_en_gates_start_only (EN only gating the start edge), which the SAR bench must catch | extracted run: SAR bench 0 failures in 20 cases, the EN case among them; the planted fault caught (faults check 3 of 3 in both clean-clone CI runs); cosim_order passes in `make test`; the trim bench with the new port: code 17 and 0.22 % at tt, as before |
| L2 | the reset must leave no unknown output | Icarus reset test from an X-initialised state (locked row reset_test), reset by rst_n and by en | extracted run: 0 unknown bits; all 57 register bits were X before reset |
| L3 | the search must close through the stock flow | logic/flow/flow.sh on sky130_fd_sc_hd, CORNERS slow fast, 5 % derate, clock 100 ns (locked rows flow_violations, flow_setup_slack, flow_hold_slack) | extracted run: 0 violations; setup slack 77.78 ns, hold slack 0.144 ns (removal from the release flop at the fast corner); 96 cells, 969.7 um2 of cells in a 2432.3 um2 core |
| L4 | a model fault must move a figure of the model | the planted circuit fault divider_shunt_half (a mistyped shunt length in fb_divider); the model bench fits the trim step to the divider's taps (row model_trim_step) | caught (faults check 3 of 3 in both clean-clone CI runs); the model's trim step 0.249 % clean, 0.193 % with the slip in the helper's scratch run |
| L5 | the specification asks for two circuit slips; with main_amp drawn, the first issue's circuit slip became a layout slip (LVS) | the planted circuit fault bias_vcn_wl_swapped: the VCN diode's W and L swapped in bias, a block simulated from its netlist (locked row psrr_10k) | scratch run at tt with the patch: PSRR at 10 kHz 27.9 dB (limit 40), no-load margin 46.6 deg; caught (faults check 3 of 3 in both clean-clone CI runs) |
