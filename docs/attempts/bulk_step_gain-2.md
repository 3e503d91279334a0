# bulk_step_gain, attempt 2: a speed-up capacitor into the divider

Row: bulk_step_gain (fast bench), at least 1.2.

Tried: attempt 1's well path, and a 30 x 30 um MIM speed-up capacitor from VOUT to FB in the divider, so that
VOUT's dip reaches the preamp faster.

Run: fast bench, tt, scratch run (design notes, Bulk modulation against a fast gate).

Figure: 1.088, with 6 cycles of ringing after the step (row ring_fast allows 3). Not kept.
