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

## Departures from the plan

- bias hands out mirror gate voltages (VBN, which is the IBIAS net itself, VBP, VCN, VCP) rather than
  currents; the amplifiers' ports carry those voltages in place of one IB port.
- ldo_core has three FB ports (the divider's tap FBD and each amplifier's input, FBM and FBB), which
  ldo_top joins; the loop bench keeps them apart to break both loops with one probe and to measure
  each path alone.
- bulk_amp's five-transistor preamp has two diode loads (pair, tail and two diodes), not a mirror:
  its gain is a ratio of transconductances, about 3, so that the well's quiescent point is set by
  design and not by the offsets (architecture, The well's operating point).
- C_W (1 pF MIM, VIN to WELL) beside R_W, against the start-up kick above.
- main_amp's pair has its n-well on the tail node, and its top devices are pfet_01v8_lvt.
- The divider's pole at FB is 5.5 to 7.8 MHz with 0.5 pF, under the 20 MHz the plan set for the
  switch tree alone (which meets it, 43 MHz worst; divider bench, CI run); the loop's margins count it.
- The comparator bench ramps +-8 mV (221 strobes) rather than +-6 sigma of the 2 mV limit (+-12 mV),
  to keep one run near 20 s; +-8 mV is about 8 sigma of the measured 0.96 to 1.01 mV (CI run).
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
