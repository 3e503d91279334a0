tobulkldo clamp: bulk_amp's well clamp, its parking point and its gain (design review R1; first whole circuit, D1)
* bias and bulk_amp alone, wired as in ldo_core: VIN from vdd, 2 uA from VIN into IBIAS, EN and BULK_EN at VIN,
* VREF 0.6 V. The well is loaded only by bulk_amp's own R_W (no pass device), so VIN - WELL is the clamp's own
* bound. FB reaches the preamp through a high-pass, so FB is overdriven by fast steps, not by a DC sweep.
* GATE (main_amp's output, which the floor drive senses) sits at 1 V, above its floor, except in part 3.
* Part 1, AC at the operating point (FB = VREF): the well path's small-signal gain.
*   fwd_q_mv: VIN - WELL at the operating point, the parking point (plan: near zero forward bias).
*   well_gain_vv: |v(WELL)/v(FB)| at 1 MHz, above the high-pass and below the poles (plan: >= 6 V/V).
*   well_hp_khz, well_pole_mhz: the frequencies where that gain is 3 dB under its value at 1 MHz.
* Part 2, transient: FB steps from 0.6 V down to 0.3 V (10 ns edge) at 1 us, back up to 0.9 V at 3 us, and
*   to 0.6 V at 5 us: 300 mV of overdrive each way.
*   fwd_step_max_mv, fwd_step_min_mv: largest and least VIN - WELL in part 2.
*   fwd_rise_ns: time from the fall's start until VIN - WELL reaches 90% of its largest value.
* Part 3, DC: GATE at 0 V (main_amp's output at its floor): fwd_floor_mv, VIN - WELL with the floor drive on.
* fwd_max_mv: the largest of part 2 and part 3 (project row clamp_bound: <= 300 mV).
* Part 4, BULK_EN at 0, GATE at 0: off_fwd_mv, VIN - WELL, about 0 (well on VIN through R_W, I_MAX off).
.param gate_v=1.0 ben_v=1
xbias vin 0 ibias en vbp vcn vcp bias
xbulk vin 0 fb vref well ibias vbp ben en gate bulk_amp
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd*ben_v}
vref vref 0 0.6
vgate gate 0 {gate_v}
vfb fb 0 dc 0.6 ac 1 pwl(0 0.6 1u 0.6 1.01u 0.3 3u 0.3 3.01u 0.9 5u 0.9 5.01u 0.6)
.control
set noaskquit
save v(vin) v(well)
op
let fwd_q_mv = (v(vin) - v(well))*1000
echo "fwd_q_mv = $&fwd_q_mv"
ac dec 20 1k 1g
let g = abs(v(well))
meas ac g1m find g at=1meg
let g3 = g1m/sqrt(2)
meas ac hp when g=$&g3 rise=1
meas ac lp when g=$&g3 fall=last
let well_gain_vv = g1m
let well_hp_khz = hp/1e3
let well_pole_mhz = lp/1e6
echo "well_gain_vv = $&well_gain_vv"
echo "well_hp_khz = $&well_hp_khz"
echo "well_pole_mhz = $&well_pole_mhz"
tran 1n 7u
set pt = $curplot
let fwd = v(vin) - v(well)
let fs_max = vecmax(fwd)
let fwd_step_max_mv = fs_max*1000
let fwd_step_min_mv = vecmin(fwd)*1000
let th = 0.9*fs_max
meas tran t90 when fwd=$&th cross=1
let fwd_rise_ns = (t90 - 1u)*1e9
echo "fwd_step_max_mv = $&fwd_step_max_mv"
echo "fwd_step_min_mv = $&fwd_step_min_mv"
echo "fwd_rise_ns = $&fwd_rise_ns"
alterparam gate_v = 0
reset
op
let fwd_floor_mv = (v(vin) - v(well))*1000
let fsm = {$pt}.fwd_step_max_mv
let fwd_max_mv = (fwd_floor_mv gt fsm)*fwd_floor_mv + (fwd_floor_mv le fsm)*fsm
echo "fwd_floor_mv = $&fwd_floor_mv"
echo "fwd_max_mv = $&fwd_max_mv"
alterparam ben_v = 0
reset
op
let off_fwd_mv = (v(vin) - v(well))*1000
echo "off_fwd_mv = $&off_fwd_mv"
.endc
.end
