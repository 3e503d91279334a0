# main_amp_gain, attempt 1: ten sink units each side

Row: main_amp_gain (main_amp_dc bench, main_amp's configuration), main_amp's open-loop DC gain FB to OUT at
OUT 0.75 V, VOUT held at 1.2 V, bias 2 uA, at least 60 dB (the architecture's budget).

Tried: on the currents as designed (design review of the drawn core, F4), main_amp's folded-cascode sinks at
ten nfet units each side in place of the fifteen kept then (sixteen since the issue "Margin wherever the
regulator runs"), so less current in each folded branch.

Run: main_amp_dc bench at tt / ss_cold / ff_hot, schematic (design notes, The gate's margin at middle loads
(D6) and main_amp's gain: three more attempts each); pm_gate_0 is the whole circuit's row (loopgate bench, no
load, at least 45 deg).

Figure: 62.1 / 60.4 / 59.85 dB (tt / ss_cold / ff_hot), under 60 dB at ff_hot, with pm_gate_0 34.5 to 38.8 deg.
Not kept: as the design notes say of all three attempts, the gain was bought with the branch current or the
folded node's speed that the gate loop's damping rests on; here, the branch current.
