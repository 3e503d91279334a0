# bulk_step_gain, attempt 3: the speed-up capacitor and a 32 uA preamp

Row: bulk_step_gain (fast bench), at least 1.2.

Tried: attempt 2, and the preamp's tail raised to 32 uA for a faster well path.

Run: fast bench, tt, scratch run (design notes, Bulk modulation against a fast gate).

Figure: 1.100, best of the three; 6 cycles of ringing and 151 uA of quiescent current (the specification's
limit 160 uA at typical, the project's row iq_corners 140 uA at every corner). Not kept. The design review
of the first whole circuit's idealised well driver gave at most 1.12 before the combined loop oscillated.
