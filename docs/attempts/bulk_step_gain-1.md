# bulk_step_gain, attempt 1: the high-pass well path alone

Row: bulk_step_gain (fast bench), undershoot with BULK_EN low over undershoot with it high, 50 uA to 5 mA
with 100 ns edges, at least 1.2.

Tried: bulk_amp as redesigned after the design review of the first whole circuit (D1): FB into a
pfet_01v8_lvt preamp (gain about 7) through a high-pass, a steering stage that moves I_MAX between R_W and
VIN, the well parked near 30 mV of forward bias.

Run: fast bench, tt, scratch run of the session that built it (design notes, Bulk modulation against a
fast gate).

Figure: 1.001. The well moved, but the undershoot at 100 ns edges forms in the first ten nanoseconds, while
CC moves the gate by CC/C_gate times VOUT's dip; the well acts through gmb/gm of about 0.25.
