# Design review table

Each finding of the design review of the architecture plan (R1 to R10), and each case of the second
review of the plan, with the test or run that shows it in this project and its result. Results name
the run that made them: "CI run" is `signoff run signoff/tobulkldo.toml` as `make test` calls it;
"scratch run" is `signoff sim` of the same blocks and bench while designing.

## Design review of the architecture plan

| id | finding | test or run in this project | result |
|---|---|---|---|
| R1 | well clamp against bulk gain | bulk_amp is a diode-loaded preamp driving a steering stage (I_MAX into R_W); clamp bench overdrives FB from 0.3 to 0.9 V at every corner (row clamp_bound); step bench's well figure (locked row); startup bench's well figure (row startup_well) | CI run: clamp bound 240 / 264 / 214 mV (tt / ss_cold / ff_hot, limit 300); step well forward bias at most 140 mV (limit 350); start-up at most 291 mV (limit 300), after C_W was added (design notes) |
| R2 | PSRR lost to a Miller capacitor on the gate | cascode compensation into main_amp's folded node, no capacitor on the gate; psrr bench (locked row); loop bench's gate-path gain at 10 kHz, 5 mA | CI run: PSRR at 10 kHz 56.2 / 47.0 / 51.0 dB (limit 40); gate-path gain at 10 kHz 46.8 / 45.6 / 47.2 dB (plan: 46; 0.4 dB short at ss_cold) |
| R3 | gate slew through a large compensation capacitor | no Miller capacitor on the gate; step bench prints the gate's slew beside undershoot and settling (locked rows) | CI run: gate slew 4.8 / 4.4 / 5.4 V/us (plan: 1); undershoot at most 22.8 mV, settling at most 0.10 us |
| R4 | pass leakage at ff_hot, no load, forward-biased well | pass device L 0.18 um (design notes); leak bench (row pass_leakage); trim bench's no-load point at ff_hot | CI run: 0.116 uA at ff_hot with main_amp's output 78 mV below VIN and 0.22 V of well bias (limit 5); the trimmed error, no-load point included, at most 0.39 % at ff_hot |
| R5 | trim trials faster than VOUT can fall | trim at 2.5 mA after 3 us of settled reset; SETTLE 5 clocks at 1 MHz; trim bench with 8 mismatch samples at three corners (locked row) and whole_tt | CI run: trimmed error at most 0.29 / 0.39 / 0.39 %; whole_tt 0.12 %. The SAR bench around a model that falls only as fast as the load discharges it is not built yet (comes with the model) |
| R6 | main_amp input pair without headroom at ss_cold | pfet_01v8_lvt pair and tail, pair n-well on its tail; line bench at ss_cold (locked row) with the tail VSD (row tail_headroom); startup bench's VIN at which the loop holds (row startup_alive) | CI run: line 0.043 % at ss_cold; tail VSD 303 mV at ss_cold, VIN 1.6 V (plan: 100); loop holds from VIN 1.293 V at ss_cold (plan: 1.3), after three recorded attempts (design notes) |
| R7 | comparator hold latch undefined between strobes | CMP_RST forces the hold latch and CMP_OUT low; every bench starts from reset; iq bench (locked row) with the comparator in reset; trim bench prints CMP_OUT before the first strobe; comparator bench prints OUT under reset | CI run: quiescent current 62.6 uA at tt (limit 160); CMP_OUT before the first strobe is at ground in every trim sample (cmp_pre_v in the trim logs); comparator idle current under 1 nA |
| R8 | n-well capacitance absent from the schematic | a 150 fF wire load on WELL in ldo_core (planned outline 40 x 20 um at 0.12 fF/um2, rounded up), in every whole-circuit bench; comparing it with the extracted WELL net waits for the drawn pass array | CI run: loop and step rows met with the wire load; the extracted comparison is pending (comes with the layout) |
| R9 | whole-circuit runs too slow for CI | the comparator fires only on the SAR's five strobes; trim runs from an operating point with reset held, one transient, static holds; comparator bench 221 strobes at 10 MHz over +-8 mV; `make test` prints each configuration's wall time | clean-clone CI run of the commit that brought the bulk_amp-off step (`bash .ci/run`, 8 cores): `signoff run` 339 s of wall time, `make test` 340 s (one trim run about 25 s of one core, one comparator run about 19 s, in scratch runs) |
| R10 | linear model cannot track the step's undershoot | the model with a fitted I(VSG, VSW), a slewing gate integrator and a bounded well path | not built yet: comes with the model (signoff/pending) |

## Second review of the plan

| case | what the review found | state | where |
|---|---|---|---|
| 1 | The plan's model settles to the same VOUT at 0 and 5 mA and at VIN 1.6 and 1.8 V, because its gate path is an ideal integrator; the transistors shift (0.2% load and 0.2% line in the plan's budget), and only the undershoot compares the two. | not built yet: the model comes with a later issue. Its pending row carries the rule: the model takes a measured finite DC gain or output-resistance and line terms, and its settled VOUT is compared with the transistors at 0 and 5 mA and at VIN 1.6 and 1.8 V. | signoff/pending, row of model_undershoot |
