# main_amp_gain, attempt 3: eleven sink units, the cascodes at L 1 um and RX

Row: main_amp_gain (main_amp_dc bench), at least 60 dB.

Tried: on the currents as designed, eleven sink units, the nfet cascodes at L 1 um and RX, together (the design
notes record it as "eleven sink units, cascodes at L 1 and RX").

Run: main_amp_dc bench at tt / ss_cold / ff_hot, schematic (design notes, The gate's margin at middle loads
(D6) and main_amp's gain: three more attempts each); pm_gate_0 as in attempt 1.

Figure: 62.6 / 60.6 / 60.3 dB (tt / ss_cold / ff_hot), over 60 dB at every corner, with pm_gate_0 35.9 deg (row
at least 45). Not kept. The three attempts on the currents as designed passed 60 dB only with pm_gate_0 at 31 to
38.8 deg; of the four before them (design notes, main_amp's DC gain is 45 dB against the architecture's 60 dB)
one passed 60 dB, 61.2 dB at tt, with a no-load margin of 38 deg at ff_hot. The row stood at 54.3 / 53.5 /
52.8 dB (tt / ss_cold / ff_hot, extracted, `signoff run signoff/main_amp.toml`, 2026-12-25) with fifteen sink
units, and stands at 52.7 / 51.9 / 51.4 dB with the sixteen that the gate loop's margin took in the issue "Margin
wherever the regulator runs" (the same command, 2026-12-26); the whole loop's rows that the budget served (PSRR,
line, trimmed error) are met.
