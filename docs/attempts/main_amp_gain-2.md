# main_amp_gain, attempt 2: the nfet cascodes at L 1 um

Row: main_amp_gain (main_amp_dc bench), at least 60 dB.

Tried: on the currents as designed, main_amp's nfet cascodes at L 1 um in place of the 0.5 um kept.

Run: main_amp_dc bench, schematic (design notes, The gate's margin at middle loads (D6) and main_amp's gain:
three more attempts each); pm_gate_0 as in attempt 1.

Figure: 64.4 dB at tt, the highest of the seven recorded attempts, with pm_gate_0 about 31 deg (row at least
45). Not kept: the gain was bought with the folded node's speed that the gate loop's damping rests on.
