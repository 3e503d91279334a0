# Design notes

Each design failure met while building tobulkldo: symptom, cause, fix. Figures name the run that
made them (`signoff sim` on a scratch configuration of the same blocks unless said otherwise).

## Whole circuit at typical

**Pass device leaked too much at L 0.15 um.** Symptom: a DC run of one 10 um pfet_01v8 at ff_hot,
gate at VIN - 0.15 V and 0.22 V of well forward bias, gave 27 nA/um at L 0.15 um: about 6 uA for the
width that 5 mA at ss_cold needs, over the plan's 5 uA (design review R4). Cause: short-channel
leakage at fast and hot. Fix: L 0.18 um (1.6 nA/um in the same run) and 240 um of width, which the
same run at ss_cold (27.6 uA/um at gate 0.25 V) showed gives 6.6 mA.

**main_amp drove the gate to ground at the first operating point.** Symptom: loop bench, tt: VOUT
1.7996 V, gate 7 mV. Cause: FB was on the pair device folding into the output branch; with a pfet
pair a rising FB takes current away from its own device, so that choice made the loop positive.
Fix: FB on the mirror side's device (XM1), VREF on the output branch's (XM2); CC stays on the
output branch's folded node (FOLDB), which is negative feedback around the pass device.

**Folded branches could starve during slew.** Found by reading the first sizing, not in a run: a
12 uA tail against 10 uA sinks lets one folded branch go empty when the pair is fully steered.
Fix: tail 8 uA, sinks 10 uA, 6 uA a branch.

**Crossover under the plan with 3.6 pF of CC.** Symptom: loop bench, tt: crossover 1.18-1.20 MHz at
all three loads (plan: >= 2 MHz at 5 mA for the PSRR budget), with 88-94 deg of margin to spare.
Cause: CC larger than the margin needed. Fix: one 30 x 30 um MIM unit (about 1.8 pF): crossover
1.9-2.5 MHz and 58-87 deg over the three corners with the stand-in divider.

**The divider's own resistance sets a pole at FB.** Symptom: divider bench with 0.5 pF on FB: pole
6.6 MHz at tt, 5.5 MHz at ss_cold, though the switch tree alone meets its 20 MHz budget (43 MHz
worst). Cause: the string's Thevenin resistance at the middle tap (24-27 kOhm) was not in the
budget. Fix: kept, and counted: the loop bench runs with the real divider, and its margins fell by
about 2-10 deg, to 57.8 deg at worst (ff_hot, no load). Faster options, measured on a copy: twice
the current (pole 13 MHz, divider sigma 0.22%) or speed-up capacitors across the string.

**Divider switches too narrow at ss_cold.** Symptom: w 1.5 um switches gave 16.9 kOhm through the
tree at ss_cold, over the 15 kOhm budget. Cause: 1.0 V of gate drive on a body-biased cold
threshold. Fix: w 3 um, 7.3 kOhm.

**MIM multiplier.** Symptom: the load capacitor read one unit's capacitance. Cause: the kit's
`mult` only scales the mismatch term of cap_mim_m3_1. Fix: `m` for the count (`mult` kept equal
for the mismatch), 50.0 pF at tt.

**The well went past the clamp's bound at enable.** Symptom: startup bench, EN rising: largest
VIN - WELL 367 mV at ss_cold against the clamp's own DC bound of 264 mV (tt 263 against 240, ff_hot
228 against 214); with BULK_EN low the kick alone was 57 mV. Cause: at enable FB is 0, so bulk_amp
steers all of I_MAX into R_W, while the pass gate falls about 0.8 V in about 30 ns and couples into
WELL, which only R_W (12.5 kOhm) held. Fix: C_W, a 1 pF MIM from VIN to WELL beside R_W: 288 mV at
ss_cold, 250 mV at tt, 222 mV at ff_hot; the well pole stays near 10 MHz and the loop's margins did
not fall.

**main_amp was not alive at VIN 1.3 V at ss_cold (plan: alive from 1.3 V).** Three recorded attempts,
startup bench, lowest VIN from which VOUT holds within 1%:
1. pfet_01v8 sources and cascodes at the top, pair n-well on VIN: 1.359 V at ss_cold (tt 1.302 V).
2. Pair n-well tied to TAIL (no body effect): 1.357 V at ss_cold. The tail was not what limited.
3. The top sources and cascodes made pfet_01v8_lvt: pfet_01v8's threshold near 1 V at L 1 um left the
   mirror dead below about 1.36 V. With lvt 8/1 sources and 8/0.5 cascodes the loop's DC gain fell
   from about 80 dB to 60 dB and PSRR at 10 kHz at ss_cold to 38.5 dB (limit 40); with 8/2 sources,
   16/1 cascodes and the VCP diode re-sized to W/L 1/2: 1.293 V at ss_cold, 1.232 V at tt, DC loop gain
   70-74 dB, PSRR at 10 kHz 47 dB at ss_cold.

**VCP sat 0.6 V lower than the bias comment said.** Found in the startup work: VIN - VCP was 1.45 V,
not the commented cascode VSG plus 0.15 V. Cause: the comment assumed a threshold near 0.5 V; pfet_01v8
at these lengths is near 1 V, and the op check showed the cascodes still saturated. Fix: with the lvt
cascodes above, the diode became pfet_01v8_lvt W/L 1/2, VIN - VCP 0.85 V at tt, and the comment now
gives the measured levels.

**Untrimmed error near the edge of its budget.** trim bench, 8 mismatch samples at tt (scratch run,
before the lvt change): untrimmed error sigma 0.85% (plan: 3 sigma <= 2.5%), largest 2.27%, trimmed
error at most 0.25%. The trim span of -4% to +3.75% covers it; main_amp's offset is the larger part.

**The well path buys nothing measurable on the specified step.** Step bench, scratch run, the same
figures again in the clean-clone CI run of 2026-12-24: undershoot 17.8 / 15.3 / 22.8 mV with bulk_amp
on and 17.6 / 15.1 / 22.7 mV with it off (tt / ss_cold / ff_hot), settling the same. Cause: the gate
loop crosses over near 2 MHz, so FB moves only about 8 mV during a 1 us edge (scratch run); the
preamp (gain about 3) and the steering stage (1.7 V/V of well per volt of FB at tt, clamp bench)
move the well 25 mV at tt (step bench: well forward bias 102.7 to 127.8 mV over the run), a few
percent more pass current. Not fixed in this issue (no row misses);
open for the datasheet's comparison: a steeper well path (more preamp gain, with the clamp still
bounding it) or a faster edge would show what bulk modulation buys.

## Second design review: the well path, the gate's local loop, mismatch (D1 to D6)

Scratch runs are `signoff sim` of the named bench on a copy of the project with the change; "tt",
"ss_cold", "ff_hot" are the locked corners.

**CC's local loop rang at 60 MHz (D6).** Symptom: gate-loop bench (loop broken at the pass gate),
first whole circuit, tt: 8 deg of margin at 5 mA, 64.7 MHz; fast bench: 8 to 9 cycles of ringing.
Cause: above the folded node's pole (1/(2 pi CC/gm8), 15 MHz with 6 uA branches) CC's current no
longer reaches the gate through a resistive node, and the local loop VOUT, CC, folded node, gate,
pass device becomes a double integrator. What was tried (scratch runs, tt unless said):
- CX across the output cascode (folded node to gate): 5 mA margin up, no-load margin down.
- Folded branches from 6 to 24-26 uA (sinks 30 uA): both margins up; the top pfets had to grow with
  them (8 units of 8/2), or they left triode headroom only: gate at most about 1.11 V, VOUT 2% high
  at light load.
- A 1 pF gate capacitor with CC 21 x 21 and a 4 uA tail: 61 to 64 deg at every load, but the fast
  step's undershoot went from 63 to 260 mV: the gate follows VOUT through CC by the ratio CC/C_gate,
  and that ratio, not the local loop's bandwidth, sets the undershoot at 100 ns edges. Not kept.
- CC 30 / 26 / 24 um with CX 18 um and 8 uA tail: ringing 3.5 / 2.5 / 1.5 cycles, fast undershoot
  63 / 70 / 76 mV, least gate margin over the loads 29 / 35 / 37 deg (at 0.2 to 0.5 mA).
Fix: CX 18 x 18, 22-26 uA branches, CC 24 x 24 (34 x 34 once the tail became 16 uA, below).

**The gate's margin at middle loads stays under 45 deg.** Symptom: gate-loop bench, least margin over
its seven loads 38.5 / 38.7 / 39.1 deg (tt / ss_cold / ff_hot, extracted run of 2026-12-25; 32.6 /
32.9 / 33.4 in the schematic run the same day), least at 0.5 mA with the last crossing near 30 MHz,
while no load and 5 mA hold 49 to 57 deg. Cause: CC's local loop is a double integrator above the
folded node's pole; the pass device's gm at middle loads puts its crossover where the folded node and
the gate add their phase. Attempts (scratch runs, schematic, tt, least margin over the loads):
1. CC 30 / 26 / 24 um with CX 18 um (above): 29 / 35 / 37 deg;
2. a resistor in series with CC, for a zero near 30 MHz, 1 / 2.5 / 5 kOhm (ideal): 24.2 / 15.1 /
   4.8 deg: with the cascode compensation the resistor takes away the folded node's feedback at the
   frequencies where the local loop needs it;
3. a capacitor from the gate to VIN, 0.25 / 0.5 pF (ideal): 36.2 / 38.0 deg, the 5 mA margin down to
   46.1 / 45.3 deg and the fast undershoot up from 67.9 to 88.5 / 108.9 mV;
and before them a 1 pF gate capacitor: 61 to 64 deg at every load with 260 mV of fast undershoot.
Analysis: what damps the local loop at middle loads is a slower gate, and the gate's speed through
CC (the ratio CC/C_gate) is what holds the fast undershoot and the 5 mA margin. Not kept; the row
pm_gate_min stands pending with 38.5 deg, and the ringing it would show is counted by ring_fast
(1.5 cycles after the 5 mA step, which sweeps through these loads).

**The floor detector sat in its linear range at 1 mA (ss_cold).** Symptom: gate-loop bench, ss_cold,
1 mA: 4.6 deg; with BULK_EN low 41.7 deg. Cause: XMG (nfet_01v8_lvt 1/1 against 0.5 uA) tripped near
0.58 V at ss_cold, where the gate sits at 1 mA, and FD (0.2 pF) made the floor path fast: its unity
gain lay near the loop's crossover. A 20/0.5 x 4 detector tripped lower but its gate capacitance
raised the fast undershoot from 75 to 119 mV; a pfet level shift tracked the wrong way over corners
(trip 0.24 / 0.37 / 0.55 V). Fix: XMG 20/0.5 against 0.1 uA (trip 0.37 / 0.31 / 0.22 V, DC sweep of
the detector alone) and a slow servo: CFD a MOS capacitor of 15/15 on FD, XMFD 1/2.

**PSRR at 10 kHz fell to 37 dB at ss_cold.** Symptom: psrr bench, ss_cold, with the detector tripping
at 0.24 V: 37.2 dB, flat from 1 kHz to 1 MHz (limit 40). Cause: at 5 mA and VIN 1.6 V the gate sat at
0.34 V, the folded node at 0.15 V: the output cascode and sink were near triode, and with branch
currents four times the first cut's their conductance, referred to the input through the pair's gm,
let VIN through. Fix: the trip above, so the well is about 150 mV forward-biased at 5 mA at ss_cold
and the gate stays near 0.37 V: 48.7 dB.

**The clamp's step read 341 mV at ss_cold without C_W.** Symptom: clamp bench, ss_cold: largest
VIN - WELL 341 mV on a 300 mV row, against the static bound I_MAX x R_W of 275 mV. Cause: with C_W gone,
the steering stage's common source recharges through XMS1 and R_W when the preamp flips. Fix: R_W from
53 to 45 um (10.6 kOhm at tt): static bound 0.23 V at ss_cold, step 290 mV.

**The clamp met its bound by 0.6 mV once extracted.** Symptom: first full run with the three blocks
extracted (`signoff run`, 2026-12-25, before this fix): clamp bound 299.4 mV at ss_cold (limit 300),
tt 241 mV. Cause: the drawn steering stage's common source and WELL carry more capacitance than the
schematic, so the step over the static bound grew. Fix: R_W from 45 to 43 um (10.1 kOhm at tt), in the
schematic and in the layout script: 286.6 mV at ss_cold, 231.0 at tt, 186.1 at ff_hot (scratch runs,
clamp bench, extracted); the drive gain at ss_cold went from 1.163 to 1.155 (limit 1.12).

**VOUT sat on VIN up to 1.355 V in the start-up ramp (ss_cold).** Symptom: startup bench, ss_cold,
startup_alive 1.355 V (limit 1.3); with the first bulk_amp and the new main_amp 1.285 V. Cause:
bulk_amp's 1 pF high-pass on FB behind the divider's nfet_01v8 switch tree, whose gates sit at VIN:
near VIN 1.3 V the tree is MOhm, FB lagged VOUT by tens of mV and main_amp held the gate down. A
smaller high-pass (0.25 pF) gave 1.302 V. Fix: nfet_01v8_lvt switches in the divider: 1.273 V.

**The floor servo's capacitor was a transistor.** Found by the bulk_amp layout helper at LVS: the line
`XCFD FD VSS VSS VSS` put the drain, not the gate, on FD: a junction of a few fF in place of the 1.9 pF
that the servo's speed rests on. Fix: `XCFD VSS FD VSS VSS`, and the layout script draws it as a gate
capacitor.

**Untrimmed error 3 sigma 3.78% (D2).** Symptom: park bench, 30 samples at tt, with the sinks and
sources written with mult equal to m: sigma 1.41%. Cause: with 22-26 uA branches, the sinks' and top
pfets' threshold mismatch reaches the input multiplied by gm(sink)/gm(pair), about 7 with a 4 uA pair
current. Tried (scratch runs, park bench at tt): four times the area of the sinks (8/4) and sources
(16/4) alone: mean -0.83%; tail 16 uA alone: mean -0.25%; both: 3 sigma 1.23%, mean -0.45%, but no-load
margin at ff_hot 41 deg with CC 30 x 30. Fix: both, with CC 34 x 34: 3 sigma 1.32%, mean -0.40%,
no-load margin 52 deg at ff_hot. With the finished circuit (R_W 43 um) the full runs of 2026-12-25 gave
3 sigma 1.45% about a mean of -0.38% (extracted run) and 1.71% about -0.44% (schematic run).

**main_amp's DC gain is 45 dB against the architecture's 60 dB.** Symptom: main_amp's own bench
(signoff/main_amp.toml), first cut at tt: 46.3 dB. Cause: output resistance about 3.3 MOhm with
22-26 uA branches: the top pfets near triode (VSD 0.24 V against 0.18 V of saturation) and the sinks
at 0.17 V (measured by the layout helper on the schematic). Attempts, schematic, tt:
1. first cut: 46.3 dB;
2. sinks and sources at twice L with the 16 uA tail (kept, for mismatch): 45.4 dB;
3. the cascode bias diode XMCP from 1/2 to 1/8 (more VSD for the top pfets): 53.6 dB, but the no-load
   margin fell to 46 deg at ff_hot and the fast undershoot there rose from 89 to 103 mV;
4. that and the cascodes at twice L: 61.2 dB (59.2 ss_cold, 59.6 ff_hot), no-load margin 38 deg at
   ff_hot (limit 45), undershoot at ff_hot 54 against 25 mV.
Not kept; the row stands pending with 45.4 dB. The whole loop's rows that the budget was for are met
(PSRR, line, trimmed error; the untrimmed mean, which the finite gain sets through the gate's
distance from the amplifier's balance point, is -0.40%).

**Bulk modulation against a fast gate (D1).** The row bulk_step_gain (undershoot with bulk_amp off
over on, 100 ns edges) needs 1.2. Three recorded attempts (fast bench, tt, scratch runs of the
previous session on the high-pass well path, preamp gain about 7, well parked near 30 mV):
1. the high-pass path alone: 1.001;
2. with a 30 x 30 MIM speed-up capacitor from VOUT to FB in the divider: 1.088, ringing 6 cycles;
3. that and a 32 uA preamp: 1.100, quiescent current 151 uA.
As built, 1.00 at every corner (1.001 in the extracted run of 2026-12-25, 1.003 to 1.005 in the
schematic run), though the well moves 93 to 168 mV during the step (extracted run). Analysis: the
undershoot at 100 ns edges forms in the first ten nanoseconds, while CC moves the gate by CC/C_gate
times VOUT's dip, several volts a volt; the well acts through gmb/gm of 0.25, so it would need 16 to
36 V/V from VOUT at over 50 MHz to match, where the design review's idealised driver made the whole
loop oscillate above a gain of 6 from FB. The one setting that showed 1.28 was the slowed gate above
(260 mV undershoot), not kept. The row stays pending with its best figure; where the well path
does earn its place is drive: bulk_drive_gain 1.155 at ss_cold (drive bench, extracted run), from the
floor servo.

## Drawn blocks

- **pass_array:** the generator call failed with "can't read poverlap" until its parameters were
  merged with the device's `*_defaults` dict; at L 0.18 um (under 0.26 um) the generator contacts
  the gates at alternate ends, so a poly bar and a li bar strap both ends.
- **pass_array's n-well had a stand-in (design review R8).** Until pass_array was drawn, ldo_core carried a
  150 fF wire load on WELL for the n-well's capacitance to the substrate; the drawn block's extraction holds
  about 45 fF from WELL to VSS, which replaced it, and the stand-in went.
- **bulk_amp:** capm.11 (MIM to unrelated met3 1.34 um; a landing at 1.30 um moved to 1.8 um); the
  ring taps had no via2 to their met3 column, so the VIN, TAIL and VREF wells floated (LVS); R_W's
  met2 runs at the height of row tracks ending at the same columns shorted VIN to FBH (LVS), moved
  0.65 um clear.
- **main_amp:** LU.3 in Magic (p-diffusion more than 15 um from an n-tap) in the 16 um cascode row
  that shared one ring with the source row: a VIN tap ring of its own around it.
- **bulk_amp's own row read the parking point.** bulk_amp's configuration, row bulk_amp_bound (the
  clamp's bound with the floor drive on), printed 20.7 / 47.8 / 29.4 mV (tt / ss_cold / ff_hot): its
  bench read VIN - WELL 10 us after EN, while the floor servo's FD, charged by 0.1 uA into about 1.9 pF,
  was still low, so the figure was the well's parking point, not the bound. Found while reading the
  figures for the README. Fix: the bench reads at 60 us: 200.6 / 217.5 / 179.0 mV (`signoff run
  signoff/bulk_amp.toml`, 2026-12-25), the same as the clamp bench's floor figure.
- The input pairs' dummies sit in the pair's n-well and are tied to TAIL, the well's own net, not to a
  rail (a terminal on VIN would forward-bias the junction to that well).

## Departures from the plan

- bias hands out mirror gate voltages (VBN, which is the IBIAS net itself, VBP, VCN, VCP) rather than
  currents; the amplifiers' ports carry those voltages in place of one IB port.
- ldo_core has three FB ports (the divider's tap FBD and each amplifier's input, FBM and FBB), which
  ldo_top joins; the loop bench keeps them apart to break both loops with one probe and to measure
  each path alone. The gate (GO, GP) and the sense line (pass_array's SNS, main_amp's SNSM) are port
  pairs that ldo_top joins in the same way: the gate-loop bench breaks the loop at the gate, and the short,
  vload and limitloop benches read the sense current through their own 0 V source.
- bulk_amp's five-transistor preamp has diode loads with cross-coupled devices beside them (gain about
  7) behind a high-pass from FB, so the well's quiescent point is set by design and not by the offsets
  (architecture, The well's operating point); the first cut's C_W is gone (RDY holds I_MAX off instead).
- bulk_amp also has a floor servo (GATE low forward-biases the well) and the RDY delay: 37 uA with I_MAX.
- main_amp draws 60 uA from VIN (plan 35 uA) and 20 uA of minimum load from VOUT, for the gate's local
  loop and the mismatch (above); the quiescent row, 160 uA, holds it.
- I_MAX x R_W is 0.20 V at tt (plan 0.25 V nominal): the clamp's step stays under 0.30 V at ss_cold, extracted.
- fb_divider's switches are nfet_01v8_lvt (start-up ramp, above).
- main_amp's pair has its n-well on the tail node, and its top devices are pfet_01v8_lvt.
- The divider's pole at FB is 5.2 to 7.0 MHz with 0.5 pF, drawn and extracted (fb_divider's
  configuration; 5.9 to 8.1 MHz on its netlist, schematic run), under the 20 MHz the plan set for the
  switch tree alone (which meets it, 79 MHz worst, extracted run's divider bench); the loop's margins
  count it.
- The comparator bench ramps +-8 mV (221 strobes) rather than +-6 sigma of the 2 mV limit (+-12 mV),
  to keep one run near 20 s; +-8 mV is about 8 sigma of the measured 0.93 to 0.97 mV (trim_comp drawn,
  extracted run).
- trim_sar raises done 30 clocks after the clock edge that sees start, up to 31 us after start's
  own rise at a 1 MHz clock (plan: the search ends within 30 us).

## trim_comp

- **A strong tail kicked VOUT.** A 6/0.3 tail switched by the clock ran the pair at about 0.7 V of
  overdrive: integration gain about 2 and 2 mV of kickback on INP, shifting the decision by 0.45 mV
  through 100 Ohm. Cause: the pair's channel charge (40-100 fC) lands on the 50 pF. Fix: a weak,
  current-limiting tail and sampled gates with hold capacitors: kickback 4 uV, nominal offset
  -0.002 mV.
- **Clock on a long tail device coupled the tail node above VIN.** Fix: a separate minimum-L clock
  switch, with the long limiter's gate tied to VIN.
- **Sampled gates drooped 0.5 V without hold capacitors,** and the decision took 25 ns. Fix: 0.5 pF
  MIM on each gate and the tail precharged to VIN.
- **0.5 uA idle at ff_hot** from off minimum-L logic pfets (about 40 nA/um at 85 C). Fix: L 0.25 um on
  the logic pfets; idle under 1 nA.
- **A false OUT pulse with ngspice's default trtol of 7:** a 1 ns step across the latch's regeneration
  let the solver put the hold latch in its other state for one point. Fix: `.option trtol=1` in the
  comparator and trim benches.
- **Bench set-up:** "timestep too small" where the ramp's end fell on the last strobe edge, and 1.2
  million time points from a 0.1 ns step. Fix: the ramp ends off the strobe edge, an explicit max step.

## Bench traps met here

- In an ngspice control block, `let x = a > b` is taken as output redirection: use `gt` and `lt`.
- `alter` takes a number, not an expression: compute it with `let` first.
- `{vdd}` is a netlist parameter and is not replaced inside a control block: read `v(vin)`.
- d_cosim with Icarus runs only one `tran` in an ngspice process: a second one after `reset`
  reported mismatched input counts and left every output at 0. The trim bench makes one `tran`.
- At the operating point the d_cosim outputs read 0 (code 0, -4% tap) and become code 16 about
  20 ns later, when Icarus has applied reset. The trim bench holds reset for 3 us so that VOUT
  settles at code 16 before the search.

- The short bench first ran with a 0.2 ns maximum step over 32 us: 16 min at tt. A 2 ns maximum with
  pulse trains on spare nodes that put a breakpoint every 0.4 ns in the 400 ns after the short and the 1 us
  after its opening reads the same on the base circuit (36.006 against 36.006 mA, 395.5 against 395.9 mV,
  1.4777 against 1.4778 V, 0.501 against 0.513 us) in 2.5 min. A pulse train with a zero pulse width set no
  breakpoints after its first period in a small test deck: give it a width.
- `pow` is a B-source function, not a control-language one: in a `.control` block, `pow(10, x)` stops the
  deck ("no function as pow with that arity"); write `exp(2.302585093*x)`.

## The real-number model

Figures from the model bench (`signoff sim signoff/tobulkldo.toml model --corner tt`, scratch runs while it
was written, pass_array, main_amp and bulk_amp extracted).

- **The pass current's fit missed by 25 % in moderate inversion.** The EKV form with the square law
  (ln^2) left 6 % rms and 25 % at worst between 15 uA and 12 mA. Cause: pfet_01v8 at L 0.18 um has |Vth|
  near 0.9 V and a slope factor near 1.6, which the square-law interpolation does not follow. Fix: a
  fitted exponent (ALPHA about 1.38): 3.0 % rms, gm within 1.6 % at both gates.
- **main_amp's DC sweep stepped gmin at every point.** The bench took 23 to 43 s, and the point at a
  0.25 V gate failed. Cause: the servo that holds the gate (1 mS into a floating node) left the matrix
  singular where main_amp's output saturates. Fix: 1 uS with 1 GOhm to VREF, 25 mV steps over 0.3 V to
  VIN - 0.2 V: 8 s.
- **The slew test read main_amp's own pole as the falling slew (2.5 V/us).** Cause: FB only returned to
  its starting value, so the gate settled at main_amp's open-loop pole. Fix: FB steps 100 mV below its
  start: 15.3 V/us.
- **The model's undershoot error stands at 5.4 %, over the 5 % aim (limit 15 %).** Three recorded
  attempts on the CC path, undershoot error bulk_amp on: (1) CC's path as one pole: 5.52 %; (2) with the
  capacitive plateau above that pole (about 0.5 V/V) fitted to 300 MHz and the pass device's gate-drain
  capacitance: 8.36 %, the plateau made the model's gate respond too hard and was dropped; (3) one pole
  fitted from 30 kHz to 30 MHz, with the gate-drain capacitance and the high-pass starting at VREF:
  5.39 %, kept. A 0.1 ns step reads about 0.09 mV more undershoot (about 4.9 %); 0.25 ns is kept so that
  the SAR bench stays fast.
- **The model fault: four bias slips did not move the model's own undershoot past 150 mV.** Searched on
  copies for a slip that moves a figure of the model: XMNR l 2 to 0.5 um gave 26.4 mV (transistors
  26.9 mV); XMCN W/L 1/4 to 4/1 71.2 mV (72.9 mV); XMCN 8/0.5 114 mV (102 mV; bulk_amp off 173 mV both);
  XMCP 1/2 to 16/1 110.6 mV against the transistors' 83.9 mV (31.8 %, where main_amp's top devices leave
  saturation, which the model does not follow). The planted fault is a divider slip instead (a mistyped
  shunt length), which moves the model's fitted trim step out of the plan's 0.25 % +- 0.05 %.

## trim_sar and its benches

- **EN cut a search and done rose on a wrong code.** In the review run, EN low for 2 us mid-search gave
  done on code 24 (+1.9 %) at every corner, and only a new start recovered. Cause: trim_sar had no EN
  input, and trim_comp is held cleared while EN is low, so the trials decided then kept their bits. Fix:
  an en input that resets the search at once (asynchronous assertion) and releases it through one flop,
  rel, at the next edge; start_q is set while in reset, so a start counts only if it rises with EN high.
  Checked by cosim_order's EN case and the SAR bench's EN case.
- **A two-stage release synchroniser would have missed the trim bench's start** (found by reading the
  timing, not in a run). With reset released at 3.0 us and start high from 4.0 to 5.0 us, two stages
  release the state flops only after the 4.5 us edge, too late to see start go low then high. Fix: one
  stage, which has the 1 us period to settle against rel's 0.67 ns clock-to-output delay at the slow
  corner; start_q is released with the raw inputs.
- **The fall check's lower bound failed on every 8-code fall.** First SAR bench run: VOUT fell at
  0.255 V/us against a sink limit of 50.65 V/us, under the 90 % bound the check first had. Cause: the
  bound came from the plan's figures for design review R5, which are a thousand times low (2.5 mA into
  50 pF is about 50 V/us, not 50 mV/us; 50 uA gives 1 V/us, not 1.2 mV/us). Fix: the bench checks only
  the upper bound (never faster than the sinks, within 2 %) and prints the ratio.
- **The SAR bench's reset-state check raced the stimulus.** It failed "in reset: code 11000" at 38.7 us,
  the instant rst_n fell, since the check sampled at the stimulus's own 100 ns instants. Fix: sample
  50 ns past each; a strobe-width check that fired on the X-to-0 edge at reset now judges widths only
  after a rising edge.

## Start-up from EN

**EN to VOUT within 1 % takes 3.14 us at tt (extracted run of 2026-12-25), where the first whole circuit
took 0.91 us.** No row bounds it (the specification has no start-up time). Read in a scratch run of the
startup bench at tt with the bias nodes saved: (1) the 2 uA bias charges the nfet mirror gates on VBN
(main_amp's sinks, made four times larger for mismatch, bulk_amp's I_MAX mirror) for about 1.4 us before
the loop starts to regulate; (2) VOUT then overshoots by about 50 mV, which only the load and the divider
discharge; (3) about 3 us after EN, RDY switches I_MAX on: its mirror (ten 4/2 units, drain at 0 V with
no current) comes out of triode and injects charge into VBN (+4.5 mV), which raises main_amp's sink
currents for about 100 ns and pulls the gate down 30 mV, so VOUT jumps 25 mV above the 1 % band at
5.06 us. A scratch change with XMI2's gate on RR (the RDY ramp before its inverters), so that I_MAX
comes on over about a microsecond, read 2.12 us against 2.85 us on the schematic at tt; not kept in
this issue (bulk_amp's layout would change with it). Open: keep I_MAX's mirror in saturation before
RDY, or isolate its gates from VBN.

## The second circuit fault

Searched on copies (`signoff sim` at tt, scratch runs) for a slip in a block simulated from its netlist
that fails a row of the loop on a short bench: load_cap with m=4 in place of m=40 (5 pF) left every
margin met and raised the no-load margin to 71.3 deg, PSRR unchanged at 44.8 dB; W and L of bias's VCN
diode swapped (4/1 for 1/4) gave PSRR 27.9 dB at 10 kHz (limit 40) and a no-load margin of 46.6 deg.
The second is the planted fault bias_vcn_wl_swapped.

## A limit on a short at VOUT (design review of the drawn core, F2)

All figures on the schematic (the three drawn blocks changed and their layout keys are out); `signoff sim`
of the named bench unless a scratch run is named. Before: the base commit in the same clone, same benches.

**The first limit let 21.1 mA into the short at tt.** Symptom: short bench (its first, 32 us version), tt:
21.1 mA mean from VIN (row short_current, at most 20). The first cut took the sense finger's excess over the
threshold sink through one diode nfet (LX to FOLDB) straight into the folded node. Cause, read in a scratch
operating point with 1 Ohm on VOUT at tt: (1) the finger's drain sat at 1.16 V, above FOLDB (0.20 V) by the
diode's 0.85 V and the cascode's drop, so its VSD was 0.64 V against the pass device's 1.78 V and the
pass-to-sense ratio was 315, not 240; (2) in a short the input pair is fully unbalanced, and FOLDB takes about
the tail's current (18.1 uA) before the gate moves, so the limit sat at 315 x (49.8 + 18.1) uA. Fix: the
excess goes into a diode nfet to VSS (LX lower, the finger's drain with it) and, mirrored with a gain of 2
through a pfet mirror, into FOLDB: 16.5 / 18.3 / 14.8 mA at tt / ss_cold / ff_hot (short bench).

**With no C_W a short's edge took the well to 521 mV.** Symptom: a short on VOUT under 5 mA at ss_cold, before
C_W came back, read 521 mV of forward bias for under 1 ns (design review of the drawn core, F2). Cause: VOUT's
fast fall couples through the pass device's drain junction and channel into WELL, which R_W (10 kOhm) and the
well's own capacitance (about 45 fF) alone could not hold. Fix: C_W from VIN to WELL beside R_W, its bottom plate
on VIN (size in the notes below); the first circuit's reason to leave it out, I_MAX charging it at enable, no
longer holds, since RDY keeps I_MAX off until the loop regulates.

**The limit and the well capacitor took 5 deg of pm_gate_0.** Symptom: loopgate bench, tt: pm_gate_0 43.0 deg
(row at least 45) against 48.05 before. Causes, from scratch runs of the loopgate deck at no load, tt: (1) at
no load the threshold sink XMLK (24 units of 4/2) sits in triode with the sense finger's 0.5 uA in it, and its
gate capacitance coupled LX's ripple into VBN, and so into XM6's current: 45.9 deg without C_W, 48.1 with
XMLK's gate fed from VBN through XMLR (a long, fully-on nfet, no DC current) and so filtered; (2) C_W slows
the well path, which CC's local loop passes too: 48.1 deg without C_W, 47.2 with 10 x 10 um, 45.0 with
20 x 20 um. Fix: XMLR, and C_W 14 x 14 um (next note).

**C_W of 10 x 10 um let the well reach 352 mV in a short at ss_cold.** Symptom: short bench, ss_cold, 5 mA:
short_fwd 352.2 mV (at most 350), at the short's edge. Cause: at ss_cold under 5 mA the floor servo holds the
well 157 mV forward-biased before the short, and VOUT's fall couples about 195 mV more into WELL through the
pass device in the 3 ns in which VOUT collapses. C_W 20 x 20 um read 245.7 mV there, but cost 3.1 deg of
pm_gate_0 (note above). Attempts at ss_cold (short_fwd) and over the three corners (least pm_gate_0):
10 x 10 um 352.2 mV, 46.3 deg; 12 x 12 um 324.2 mV, 46.2 deg; 14 x 14 um 299.9 mV, 46.0 deg (kept).

**Drive at tt and ff_hot is now the limit's.** Not a failure: drive bench, the largest load within 2 % with
bulk_amp on / off fell from 22.38 / 20.74 mA to 11.37 / 11.36 mA at tt and from 24.72 / 23.41 to 10.28 /
10.26 mA at ff_hot, so bulk_drive_gain reads 1.00 there; its row is at ss_cold only, where the onset (a
scratch DC sweep at ss_cold: the injection into FOLDB stays under 1 nA up to 12.5 mA) lies above the 11.39 mA of the natural 2 % point and
the row reads 1.140, as before.

**The model bench lost its fit of main_amp.** Symptom: model bench, tt, after the limit went in: model_settled
99.96 % and model_undershoot 99.996 % (the model's VOUT at 0 V), where the base commit read 0.0048 % and 0.18 %.
Cause: model_amp sweeps the gate down to 0.3 V with the pass device's drain on a 1.2 V source, tens of mA, so
the sense finger passed the threshold and the limit's excess moved main_amp's DC transfer (its fit was off by
45 mV). Fix: in model_amp the limit is off (main_amp's SNS on VSS, the finger into VOUT's source), as in
main_amp_dc: 0.0047 % and 0.36 % (model bench, tt).

**At ss_cold the limit works near the gate's floor.** In the short at ss_cold the gate sits at 0.09 V (short
bench), near main_amp's floor: at VIN 1.6 V and 0 C the pass device reaches the limit's 18.3 mA only just.
With the planted fault sense_sink_count_swapped (42 sink units for 24) the gate goes to its floor (0.03 V)
and the short takes 21.1 mA there, the most that the pass device gives: a fault of the limit can fail
short_current at ss_cold by about 1 mA and no more (28.2 and 25.9 mA at tt and ff_hot).

## Over the operating range, with the currents as designed (design review of the drawn core, F1, F4, D6)

Figures are `signoff sim` runs of the named bench: "schematic" with the three drawn blocks' layout keys
out, "extracted" with pass_array, main_amp and bulk_amp from their layouts (capacitance only).

**main_amp's sinks carried 1.32 times their current (F4).** Symptom: an operating point at tt read 39.7 uA
in each sink against the 30 uA written beside it, branches 31.3 uA against 22. Cause: the sinks were 8/4
units mirrored from the bias's 4/2 diode: equal W/L, unequal L, so the ratio was the two lengths' difference
in threshold and channel-length modulation, not the drawn one. Fix: fifteen units of the diode's own
geometry (4/2), dummies at the row ends: 28.2 / 28.0 / 28.6 uA at tt / ss_cold / ff_hot (operating point,
schematic). main_amp's DC gain in its own configuration rose to 54.3 / 52.4 / 53.3 dB (extracted; the
row main_amp_gain stays pending, below).

**PSRR at VIN 1.6 V rested on the balance of the folded halves (F1).** Symptom: psrr bench, tt, 1.6 V, 0 C,
30 samples (scratch run): 36.1 to 62.7 dB with the 4/1 tail. Cause: at VIN 1.6 V the 4/1 tail has only
VIN - VREF - VSG of the pair (0.32 V at tt 0 C, 0.24 V at ss_cold), and its current moved 6.1 uS with VIN;
that common-mode ripple reaches the gate only through the mismatch of the two folded halves. Fix: the tail
as eight 16/4 units on a local 16/4 diode (XMTD), fed 2 uA from VBN: 1.9 uS at ss_cold, and 42.7 to 50.1 dB
over the same 30 samples (an ideal 16 uA source gave 43.9 to 49.4; 8/2 units 41.9 to 50.8). Side effects,
read in the same scratch runs: the BULK_EN toggle's VOUT dip rose from 35.6 to 49.2 mV and the start-up
overshoot from 62 to 75 mV (VBPL's 4.9 pF charged by 2 uA). Also read there: the servo's engagement at
ss_cold buys loop gain at 10 kHz, not a static bias point.

**Half the preamp's current cost 10 deg of no-load margin.** Symptom: loop bench, ff_hot, schematic, with
bulk_amp's preamp tail at four units (8 uA, for the quiescent row iq_corners): pm_no_load 41.0 deg and
pm_span 39.3 deg (both at least 45). Cause: the preamp's current sets the well path's bandwidth, and the
well path is inside the main loop at no load. Six units gave 46.7 and 41.9 deg. Fix: eight units again
(16 uA), and the budget from the bias block: its VCN and VCP references at 1 uA (half-width devices, the
same current density, so the same voltages). iq bench, extracted: 128.4 / 138.8 uA at ss_cold / ff_hot
(row iq_corners, at most 140).

**The bias at 1 uA took 3.4 deg of no-load gate margin at ff_hot.** Symptom: loopgate bench, ff_hot:
pm_gate_0 44.6 deg (schematic), 43.9 (extracted), against 48.0 with the references at 2 uA (schematic).
Cause: VCN's diode at 1 uA has twice the impedance, and the folded node's swing reaches it through the
nfet cascodes' gate capacitance, so both cascodes' gates move. A capacitor on VCN trades the no-load
margin at ff_hot against the 5 mA margin at tt (loopgate, three corners, extracted, RX 37 um):
none 43.9 / 46.0 deg; 3 x 3 um 45.4 / 44.6; 5 x 5 um 47.8 / 43.5; 10 x 10 um (schematic, ff_hot only)
55.4 deg at no load but 45.0 at 5 mA at ff_hot. A capacitor on VCP alone moved nothing (44.7 deg at ff_hot,
schematic). Other levers read at ff_hot, schematic: ten sinks more (16 units) 46.1 deg and a 24 uA minimum
load 46.8 deg, each 4 uA over the quiescent budget; C_W 10 x 10 um 44.9 deg. Fix: VCN's capacitor 3 x 3 um
and RX 34 um, which gave the 5 mA margin 1.4 deg at tt (schematic): pm_gate_0 49.1 / 51.0 / 45.4 deg,
pm_gate_5m 45.8 / 48.7 / 49.3 deg, pm_gate_min 45.8 / 48.7 / 45.4 deg (tt / ss_cold / ff_hot, extracted).
The gate loop's margins are met at the three corners by 0.4 to 0.8 deg at their least: thin.

**The floor detector's 0.2 uA took the well past its bound in a short.** Symptom: short bench, ss_cold,
schematic: short_fwd 359 mV (at most 350) with XMFP a single 0.42/1 unit (0.2 uA). Cause: at ss_cold under
5 mA the servo holds the well about 155 mV forward-biased before the short, and VOUT's fall couples the rest
into WELL through the pass device. C_W 20 x 20 um read 300.9 mV but took the 5 mA gate margin at tt to
42.96 deg. Fix: XMFP as two 0.42/1 units in series (about 0.1 uA), C_W 14 x 14 um: 304.0 mV (extracted).

**The drive bench hung past the limit.** Symptom: drive bench, tt: ngspice stalled once the sweep of an
ideal current sink passed the current limit, since the sink then pulled VOUT below ground. Fix: a compliant
load, i = I0 (1 - exp(-V/50 mV)), so VOUT falls towards 0 V.

**The gate's margin at middle loads (D6) and main_amp's gain: three more attempts each.** pm_gate_min, on
the new currents (loopgate, schematic): CX 12 / 24 um; an ideal R in series with CX of 2 / 5 / 10 / 20 kOhm;
res_high_po 31.5 / 34 / 37 um. The last gave 45.9 / 47.5 / 46.1 deg with 37 um (RX kept, above). main_amp_gain
(main_amp_dc, schematic, tt / ss_cold / ff_hot): sinks of ten units each side 62.1 / 60.4 / 59.85 dB but
pm_gate_0 34.5 to 38.8 deg; the nfet cascodes at L 1 um 64.4 dB at tt, pm_gate_0 about 31 deg; eleven sink
units, cascodes at L 1 and RX 62.6 / 60.6 / 60.3 dB, pm_gate_0 35.9 deg. None kept: each bought the gain
with the branch current or the folded node's speed that the gate loop's damping rests on. main_amp_gain
stands pending with 54.3 / 53.5 / 52.8 dB (tt / ss_cold / ff_hot, extracted; `signoff run
signoff/main_amp.toml`, 2026-12-25).

**The limit's planted fault went uncaught once main_amp was drawn.** Symptom: extracted run of 2026-12-25,
faults check: sense_sink_count_swapped (the threshold sink XMLK typed 42 units for 24) moved no item of
short_current from pass to fail; its own run read the clean figures. Cause: the patch edits
analog/main_amp.spice only, and with main_amp's layout key in the configuration the whole circuit simulates
main_amp's extraction of layout/main_amp.tcl, which the patch leaves as it is. The fault was written while
main_amp was simulated from its schematic, where it read 28.2 / 21.1 / 25.9 mA. Fix: the fault stays in as a
listed miss (signoff/pending); a second slip in the limit, sense_finger_long, is made in the schematic and
the layout alike (the sense finger at L 0.25 um in pass_array's netlist and script, with a build step that
redraws the layouts), and its own run failed short_current at 24.9 / 20.9 / 24.7 mA (extracted, a
faults-only run of commit 8378895); the faults check of that commit's clean-clone CI run caught it. Moving XMLK's count in the layout would have meant redrawing the N0 row.

**The vload bench had no row, so `make test` could not draw its curve.** Symptom: the extracted run's notes:
"not run, as no row uses them: vload"; the datasheet's curve, which `make test` draws again from its own run,
then has no data. Fix: the row limit_onset on the vload bench's onset (VOUT 2 % low), at least 1.5 times
the rated 5 mA: 11.09 / 11.23 / 10.07 mA (vload run, extracted).

## The trim kept, and the rest of the regulator drawn (design review of the drawn core, F3, F3'; the regulator over its range, G3)

**A B-source's pwl ran on past its last point.** Symptom: trim bench, tt, scratch run: VOUT read 2.97 V at
the last read after the EN cycle. Cause: the compliant load's `pwl(time, ...)` in a B-source extends its
last segment's slope past the last point (unlike a V or I source's pwl, which holds the last value), so the
load ramp from 5 mA to 0 continued into a negative current that pushed VOUT up. Fix: the list ends on a flat
segment to 1 s (benches/trim.sp, comment beside it).

**The planted fault was invisible at code 16.** Symptom: the first version of sar_stored_reset_by_en reset
the stored code's register to 16, the code the search's reset uses; at tt without mismatch the search ends on
code 16, so the clean and the patched trim bench read the same VOUT. Cause: a fault whose wrong value equals
the right one at the judged point moves no figure. Fix: the patch resets the register to 0 (VOUT 4 % low in
mission mode after the EN cycle, as a cleared fuse read would give): trim bench on a patched copy, tt,
trim_kept_shift 3.94 % (limit 0.1); the SAR bench on a patched copy, 437 failures.

**fb_divider's first build (helper's).** The right end's dummy unit XDR was missing from the row, so the
string's last unit had a neighbour on one side only; drawn (layout/fb_divider.tcl, slot 80). The psdm and
rpm gaps between the res_high_po units of the row are filled by Magic when it writes the GDS, so the
script does not draw them. Extracted, the whole FB pole (VOUT to FB, 0.5 pF on FB, code 16) fell from
6.94 / 5.92 / 8.08 MHz (schematic run's divider bench) to 6.04 / 5.20 / 7.01 MHz (tt / ss_cold / ff_hot;
divider bench of fb_divider's own configuration and of the extracted run, 2026-12-25): the switch tree's and the row's wiring on the tap; the loop's
margin rows count it, since the whole circuit simulates the extraction.

**trim_comp's wiring gave it an offset (helper's).** Symptom: the first drawing, extracted, read -0.88 mV
of offset at tt without mismatch (the schematic 0.00 mV). Cause: s ran 0.8 um from yn's track (1.8 fF, none to
xn), and the clock's track coupled 1.04 fF into xn against 1.39 fF into yn. Fix: xn and yn stay in the core
rows, every track level beside a differential net holds its mirror pair or a static shield, the core's clock
tracks span both sides, and the pair is a cross-coupled quad (layout/trim_comp.tcl, header). The drawn
block's offset sigma over 30 samples is 0.926 / 0.969 / 0.955 mV (trim_comp's configuration, 2026-12-25).

**load_cap's VOUT strap (helper's).** DRC, met4.2 (metal 4 spacing) between the metal 4 strap over the
array that joins the columns' top plates and the bottom plates' via3 strips; fix: the strap starts 0.25 um
inside the top plates' metal 4, 0.41 um above those strips (layout/load_cap.tcl, comment beside it).

**load_cap's extracted capacitance counts the plates' overlap.** Symptom: load_cap's configuration, row
load_cap (43.5 to 56.9 pF at 1 MHz): 52.32 / 58.50 / 46.48 pF (tt / ss_cold / ff_hot), over the limit at
ss_cold. The kit's MIM model alone (the schematic, 40 units) gives 56.175 pF at ss_cold (cap high; `signoff sim
signoff/load_cap.toml load_cap_ac --schematic`, 2026-12-25). Cause:
Magic's extraction adds a metal 4 over metal 3 overlap capacitance between the top plates' metal 4 and
the bottom plates' metal 3 (about 2.3 pF over the array at ss_cold) on top of the MIM device, whose model
already holds the plates' capacitance. Not fixed: the item stays open in signoff/pending with a reason
starting 'tool:' and the schematic's figure as the stand-in check; shrinking the array to fit the
extraction would take away decoupling that the undershoot rows rest on.

**load_cap's AC deck (helper's).** Its first form indexed an AC vector as a scalar; the deck runs one
frequency point (`ac lin 1 1meg 1meg`), so that cap_pf is a one-point vector. It has no supply (a
capacitor between VOUT and VSS) and does not use the corner's vdd; its header says so.

**bias at its own row.** bias's configuration, row bias_ref_ua (the reference current with the bench's
2 uA): 2.0000 uA at every corner (`signoff run signoff/bias.toml`, 2026-12-25). The bias_dc bench also
prints VCN's diode current, 1.314 / 1.186 / 1.388 uA, and VCP's, 0.959 / 0.894 / 1.010 uA (tt / ss_cold /
ff_hot, extracted): XMP2, half a unit, copies more than half of 2 uA because its VSD exceeds its diode's;
analog/bias.spice gives the measured figures beside the devices.

**The margins fell under 45 deg once every block was drawn.** Symptom: extracted run of 2026-12-25 (all
seven blocks extracted, the floorplan's wire loads): pm_no_load 44.25 / 45.01 / 42.06 deg (tt / ss_cold /
ff_hot), pm_span least 43.22 / 45.01 / 41.51, pm_gate_0 and pm_gate_min 44.40 at ff_hot; the schematic run
of the same circuit reads 51.8 / 52.1 / 49.7 deg at no load, and the previous release's extracted run (three
blocks drawn) 48.3 / 49.0 / 46.1. Cause, at ff_hot (loop bench, scratch runs on the same commit): the
drawn fb_divider's extraction, whose FB pole falls from 8.1 to 7.0 MHz, costs 2.1 deg (44.20 deg with
fb_divider from its netlist); the wire loads cost 0.9 deg (42.95 deg without them); the rest of the 4 deg
came with bias, load_cap and trim_comp extracted (not separated by a run). Not fixed in this issue: its
part 5 sends a margin row taken under its limit by the drawn blocks and wire loads to signoff/pending with
its figure and cause, for the next issue ("Margin wherever the regulator runs"), which holds the margins.
A lever that the divider's note already measured: a faster FB node (twice the divider current, or
speed-up capacitors across the string).

**The trim bench's mismatch samples moved with the blocks drawn.** The trim bench's 8 samples read an
untrimmed error of 0.01 to 1.68 % over the three corners (extracted run), against 0.03 to 1.07 % in the
previous release's extracted run, and the codes reached 15 to 23 (12 to 20 before). The seeds are the
same; the netlists simulated differ (trim_comp, fb_divider and bias now from their extractions), and which
devices' draws moved was not run down. Not a failure: every sample is trimmed to 0.38 % at worst (limit 2)
and keeps its code through the EN cycle.

**The margins under mismatch and over the span (the next issue's rows, run ahead as scratch rows).** With
all seven blocks extracted and the wire loads, two scratch runs on a copy of this circuit
(`signoff sim ... loop loopgate` with three scratch rows added to the copy's configuration, 8 fixed-seed
mismatch samples a corner, the span VIN 1.6 / 1.7 / 1.8 V x 0 / 27 / 85 C inside each corner; 2026-12-25):
the loop at the divider's least margin over no load, 50 uA and 5 mA, 8 samples: 39.9 to 47.1 / 40.2 to
48.7 / 39.5 to 43.7 deg (tt / ss_cold / ff_hot); the gate loop's least over its seven loads, 8 samples:
44.6 to 46.0 / 47.8 to 48.8 / 41.5 to 46.6 deg (pm_gate_5m alone 45.8 to 46.2 at tt); the gate loop's least
over the span: 45.3 (tt, 1.8 V, 85 C) / 43.6 (ss_cold, 1.8 V, 0 C) / 44.4 (ff_hot, 1.8 V, 85 C) deg. So
the margins met within 2 deg of 45 at the three corners (pm_no_load and pm_span at ss_cold, 45.0; pm_gate_5m
and pm_gate_min at tt, 45.9) do not hold under mismatch, and the gate loop's does not hold over the span at
ss_cold and ff_hot. Not fixed here: the rows pm_mismatch, pm_gate_span and pm_gate_mismatch, with the design
that meets them, are the next issue's ("Margin wherever the regulator runs").

## Attempts moved from the netlists' comments (design review G4)

The netlists' comments now give each device's reason and the figure it sets; the earlier sizes tried that they
carried and that no note above holds are kept here, one paragraph a block, with the runs their comments cited.

**bulk_amp.** C_W at 20 x 20 um read pm_gate_0 43.0 deg at tt before XMLR went into main_amp, and about 3 deg
under 10 x 10 um with it (scratch runs of the loopgate deck at no load, tt); the sizes kept and the short bench's
figures are in C_W of 10 x 10 um let the well reach 352 mV in a short at ss_cold, above. At the revision after
the design review of the first whole circuit (D1, D4), RDY was set to rise about 2 us after EN, when the startup
bench read VOUT within 1 % in about 1 us; it now rises about 3 us after EN at tt (Start-up from EN).

**pass_array.** The current limit's sense finger is 1 um, not a 5 um finger of the pass device: its current
under load, 24.7 / 22.5 / 28.0 uA at 5 mA (tt / ss_cold / ff_hot, vload bench, schematic), is the limit's only
cost there. 0.42 um would need a threshold current 2.4 times smaller again, near the tail current that the limit
must overcome (main_amp's limit section); no run of either width is recorded.

**trim_comp.** The long tail device XM0 with the clock on its gate would couple the tail 0.3 V up (trim_comp,
Clock on a long tail device coupled the tail node above VIN); its gate sits at VIN, a separate switch takes the clock.

**fb_divider.** Before the lvt switches, the switch tree's nfet_01v8 at w 3 um gave 7.3 kOhm for the five in
series at ss_cold and 2.7 kOhm at tt, half the 15 kOhm budget (at w 1.5 um 16.9 kOhm at ss_cold: Divider switches
too narrow at ss_cold), but reached MOhm near VIN 1.3 V (VOUT sat on VIN up to 1.355 V in the start-up ramp).

bias (VCN's capacitor, 3 / 5 / 10 um), ldo_core (the 150 fF stand-in for the well) and the rest of bulk_amp's
and pass_array's history were already in the notes above; load_cap and ldo_top carried none.

## Margin wherever the regulator runs (design review of the regulator over its range, G1, G2, G4)

Runs named here: "scratch run" is `signoff sim` of one bench at one corner or point, `--samples 0`, with the blocks
named from their netlists and the others extracted; "extracted run" is `signoff run signoff/tobulkldo.toml` of
this release (all seven blocks extracted, the floorplan's wire loads), whose figures the README gives.

**The limit had no authority over the gate at ss_cold (G2).** Symptom: short bench, ss_cold, VIN 1.6 V (the
review's run): the gate sat at 0.03 to 0.09 V and the VIN current reached 21.05 mA from 1 us after the short
began. Cause: in a short the input pair is fully unbalanced, so main_amp pulls the gate down with the whole tail
current (16 uA), and the excess, entering FOLDB, had to cancel that before the gate moved; at ss_cold, VIN 1.6 V,
the sense current at the pass device's full-on current was not enough for it. A short's 10 ns edge also kicked VBL
up by about 32 mV through XMLK's 192 um2 of gate, which XMLR's 10 um channel took about 1 us to let go. Fix, in
three parts: XMLQ's drain on OUT; XMLK sixteen 4/1 units (W/L 64 for 48, 64 um2 of gate) and XMLR 0.42/2; and
XMLT, a 0.7/1 pfet on LP that pushes about 0.35 of the excess into VBPL, where it displaces the tail diode's share of
XMTR's 2 uA, so the tail, and with it the pull-down the limit must beat, falls eight times as fast. Attempts (scratch
runs; short bench at ss_cold, limitloop bench; main_amp and fb_divider, later bulk_amp too, from their netlists):
1. XMLQ two units into OUT, XMLK eight 8/1 units: 16.40 mA at most from 1 us on; with sixteen 4/1 units 15.26 mA,
   but the limit's own loop with the compliant load read 28.7 deg at 175 MHz at tt (next note).
2. XMLQ one unit (gain 2): 17.37 mA, 38.5 deg; the excess mirror at unit gain (XMLM one unit): 47.1 / 49.7 deg at
   tt / ff_hot and 18.84 mA at ss_cold, but at ss_cold in the short the gate sat at its floor (0.064 V) and the limit
   loop's gain was -7.7 dB at 10 Hz: the pass device's own strength set the current (extracted run of the first
   form of this release: pm_limit had no crossing at ss_cold).
3. Gain 2 at DC only, a second XMLM unit whose gate is LX through an nfet resistor and a MIM to VSS: the
   operating point failed at ss_cold with the resistor at 0.42/20; at 0.42/10 with 14 x 14 um the short's loop gain
   at ss_cold was 1.2 dB at 10 Hz, 44.2 deg compliant at tt: not kept.
4. The tail path: XMLT at 0.5 / 0.7 / 1 um wide: the short at ss_cold 15.19 / 14.90 / 14.60 mA; the limit's own loop,
   shorted and compliant, at ss_cold 76.5 and 90.8 / 59.2 and 89.7 / 38.0 and 82.7 deg, at tt 73.5 and 45.5 / 72.4
   and 49.0 / 71.1 and 52.9, at ff_hot 71.0 and 52.0 / 70.3 and 57.2 / 69.7 and 62.1: 0.7 um kept. The wider the
   path the more it leads at DC, and the nearer its own pole (VBPL against the tail's gates) comes to the shorted
   loop's crossover at ss_cold (3.8 MHz).
XMLK at 15 and 14 units (with the unit-gain mirror) put the onset at ff_hot at 8.40 and 7.66 mA (limit_onset at
least 7.5) for 0.3 and 0.6 mA less in the short: kept at 16. Before this release the limitloop bench read 45.4 deg
shorted and 38.6 deg compliant at tt.

**The limit's gain raised CC's local loop in an overload (pm_limit).** Symptom: limitloop bench, compliant load at
1.25 x the onset (about 12 mA, VOUT 0.4 to 1 V), tt: 28.7 deg with the excess mirrored into OUT with a gain of 4,
38.5 deg with 2. Cause: with the regulator in its limit VOUT is no longer held, and the loop through the gate is
CC's local loop at 12 mA (pass device, VOUT, CC, FOLDB, gate) with the limit's path beside it; above VOUT's pole
both are single integrators on the gate's capacitance, and the limit's adds (k/240)/(CC/C_L), about 18 % for a
gain k of 2, to a crossover already at 150 to 175 MHz. Fix: the direct path at unit gain, and the DC authority
from the tail path above, which VBPL's pole rolls off long before that crossover. RX at 24 um (below) helps too.

**The gate goes below VSS at a short's edge.** The short bench prints the gate's least value and its time below
0 V: -0.36 / -0.41 / -0.31 V, below 0 V for at most 10.4 / 13.5 / 8.3 ns (tt / ss_cold / ff_hot, the worse of the two loads) (extracted run). The gate node OUT carries one n+ diffusion, XM8's drain in the p-substrate (XM12's,
XMLQ's and XMOFF's drains are p+ in n-wells on VIN, which a low gate reverse-biases); at -0.4 V that junction is
forward-biased by 0.4 V for about 12 ns, under the 0.6 V at which an n+/p-substrate junction conducts
noticeably, and injects a small charge into the substrate beside main_amp's sinks. The pass gate is poly over
oxide and takes no current. It lasts while the short's edge pulls VOUT through CC into FOLDB, until the loop and
the limit take the gate back up.

**The divider's pole cost the no-load margin (G1); a feed-forward capacitor.** Symptom: pm_no_load 42.06 deg at
ff_hot (extracted run of the previous release). Cause: FB's pole (the switch tree and the string's Thevenin
resistance against about 0.8 pF on FB: main_amp's pair and bulk_amp's CHP) at 6 to 7 MHz, a few times the loop's
crossover. Fix: XCFF from VOUT to FB. Loop bench at ff_hot, least over the nine span points (scratch runs,
main_amp and fb_divider from their netlists): none 46.4 deg, 12 um 53.5, 16 um 57.4, 24 um 63.4; the gate loop at
ff_hot, no load: 45.33, 46.79, 46.34, 43.22 deg: above FB's pole a larger XCFF raises the divider path's gain,
and with it the gate loop's no-load crossover. 12 um at first (next note), then 18 um (the note after it).

**The gate loop's no-load margin at ss, VIN 1.8 V, 85 C (G1).** Symptom: loopgate bench, the least of its span:
43.88 deg at no load there (scratch run, main_amp from its netlist, with XCFF 16 um and RX 24 um). Attempts, each
a scratch run at that point unless named: CC 30, 37 and 40 um (34 kept): CC 30 took the no-load gate margin at
ff_hot to 39.7 deg and the divider loop's to 44.6; 37 and 40 gave 43.66 and 42.35 at the least point. RX 34, 30,
26, 22 um at ss, 1.8 V, 0 C: no load 46.51 / 46.08 / 45.64 / 45.20 deg, 5 mA 42.07 / 43.98 / 46.16 / 48.62
(at ff_hot 46.34 / 46.22 / 46.12 / 46.01 and 48.48 / 50.22 / 52.05 / 53.87): 24 um kept for the 5 mA margin. At the
least point, main_amp, bulk_amp and fb_divider from their netlists (44.36 deg): BULK_EN low 37.46 (the well path
gives the gate loop 6.4 deg at no load); bulk_amp's preamp at six units 44.82 (the same comparison with its
twelve units, main_amp and bulk_amp from their netlists, read 44.34 against 44.99); the sinks at 16 units with the preamp
at six 46.36, at 17 units 47.74; 16 units, the preamp at six and XCFF at 12 um 47.52. A minimum load of 30 uA
in place of 20 read 45.86 (main_amp from its netlist). Kept: sinks of 16 units, preamp of six, XCFF 12 um; the iq
bench at ff_hot read 137.8 uA against 138.8 before (scratch run). The extracted figures are in the README.

**The divider loop's margin under mismatch follows the well's parking current (G1).** Symptom: the first extracted
run of this release (XCFF 12 um): pm_mismatch_span, ff at VIN 1.6 V and 0 C, 8 samples, 41.81 to 50.38 deg, five
under 45; the same 8 samples at tt 46.18 to 53.94, and the gate loop's 8 samples within 0.7 deg. Cause: the loop
bench's well_k_0 (the well path's DC gain, no load) ran from 0.00033 in the worst sample to 0.00075 in the best at
that point: the steering stage is exponential in the preamp's offset (about 35 mV an e-fold at its input), so
mismatch moves the current parked in XMS1, and with it the well path's share of the loop at no load, which leads
the divider loop's phase there. Fix: XCFF 18 um. The same 8 samples at that point (scratch runs, fb_divider from its
netlist, the rest extracted): XCFF 12 / 16 / 20 um, worst 43.41 / 47.53 / 50.93 deg; 18 um takes about 2 deg of the
gate loop's no-load margin, which had 49.2 deg at its least (extracted run with 12 um). A steering stage less
sensitive to the preamp's offset would remove the cause; not done in this release.

**Where the margins stand (extracted run of 2026-12-26).** Divider loop: 57.3 / 61.4 / 53.1 deg at no load
(tt / ss_cold / ff_hot), 52.6 at the span's least point (ff, 1.6 V, 0 C), 50.5 in the worst of the 8 samples at a
corner and 48.6 at that point. Gate loop: 49.1 / 50.9 / 49.4, 46.8 over the span (ss, 1.8 V, 0 C, 5 mA), 46.7 in
the worst sample at a corner and 46.2 at that point, at no load in that sample (50.6 without mismatch): every row
met, the gate loop under the 50 deg aim. Its 5 mA point would take RX lower (22 against 26 um gave it 2.5 deg more
for 0.45 deg of the no-load one at ss, 1.8 V, 0 C, scratch runs above), but under mismatch its no-load point is as
low, and that follows the well's parking current (note above); not taken in this release. The limit's own loop: 50.8 / 53.5 / 59.2 deg.

**What each degree cost.** At the least point above (scratch runs): one more sink unit a side, 3.75 uA for 1.5
deg, paid by the preamp's two units less (4 uA), which gave 0.5 deg more; XCFF, RX and the limit's mirror gain no
current; XCFF 144 um2 of MIM in fb_divider's free corner. A minimum load of 30 uA would have cost 10 uA for 2.0
deg, which iq_corners (at most 140 uA) had no room for.

**Where the quiescent current goes.** iq bench, extracted run, no load, tt / ss_cold / ff_hot: 133.1 / 128.5 / 137.8 uA in all (the bench's 2 uA included): main_amp from VIN 62.7 / 62.1 / 63.3, its minimum load 19.7 / 19.4 / 20.1, bulk_amp 31.4 / 29.4 / 33.0, bias with the bench's 2 uA 6.4 / 6.1 / 6.6, the divider 12.3 / 11.1 / 14.0; the comparator and the rest under 1 uA. With BULK_EN low 102.0 / 99.3 / 105.4 uA. The
trim logic's leakage at the fast, hot Liberty corner (ff_100C_1v95) is 0.757 uA (flow bench, sar_leak_ff_ua),
which the datasheet's quiescent figure counts.

**The divider bench lost its FB pole.** Symptom: divider bench, tt: `meas pole_hz` found no point 3 dB down once
XCFF was in. Cause: XCFF holds VOUT to FB flat where the bare divider's pole fell. Fix: the bench prints FB's phase
at 2 and 6 MHz and its gain at 6 and 100 MHz over DC instead.

**The limitloop bench's first forms.** Its case counter was a vector, lost when the next analysis made a new plot
(ngspice: RHS "kc + 1" invalid): the loop runs over a shell variable now. Its phase normalisation handled one
wrap: with CC at 30 um the compliant case's continuous phase passed -360 deg and read -319.5. A second form brought
each phase into (-180, 180], which would read a crossing between -360 and -180 deg, an unstable loop, as a margin
over 180 deg (found reading the change again). Each phase is now wrapped into (-360, 0] whatever its turns, and the
loop and loopgate benches, which handled one turn only, do the same; on this circuit no value moves (scratch runs
of loop and loopgate at tt and limitloop at tt and ss_cold, all seven blocks extracted: the same 26 values as the
extracted run of 2026-12-26).

**main_amp's comments (G4).** Cut from 105 comment lines to 57 for 35 devices; what left them and was not in
these notes already: RX, on the gate-loop bench (main_amp from its netlist, pass_array and bulk_amp extracted),
least margin over the seven loads 30.1 / 28.8 / 33.1 deg without RX and 45.9 / 47.5 / 46.1 with 37 um (tt /
ss_cold / ff_hot); ideal resistors of 5 / 10 / 20 kOhm gave 41.6 / 44.0 / 34.4 deg at tt. The limit's first
figures (vload bench, tt, schematic, with the excess into FOLDB): onset 11.1 mA at a load-to-sense ratio of 234,
16.4 mA into 1 Ohm at 281, 0.48 uA of sense current at no load; the iq bench read 133.3 uA at tt against 133.7
before the limit went in.
