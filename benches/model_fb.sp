tobulkldo model_fb: the FB node and the well path for the model (divider's pole, bulk_amp's gain, park and bound)
* The regulator's blocks as ldo_core wires them (bias, main_amp, bulk_amp, pass_array, fb_divider at code 16),
* with VOUT held by a source (1.2 V, AC drive) in place of the pass device's own output: the loops are open.
* main_amp's output stays on the pass gate and on bulk_amp's floor detector; at VOUT 1.2 V it sits near mid
* range (about 1.1 V at tt), above the detector's trip, so the floor servo is off, as in the step.
*   1. Operating point: the well's park point VIN - WELL (bulk_amp's steering stage at balance).
*   2. AC, 1 kHz to 1 GHz: FB over VOUT (the divider's tap fraction and the pole of its Thevenin resistance on
*      the amplifiers' inputs), and WELL over VOUT; their ratio is the well path from FB, file fb_ac.dat.
*   3. Transient: VOUT steps 100 mV down with a 1 ns edge and holds: FB falls 50 mV, which drives the
*      steering stage to its bound I_MAX x R_W well before the high-pass recovers; file fb_bound.dat.
* Parsed by the model bench (benches/model.py): log line "fb_op WELL_FWD FB", files as named; no figures here.
.param vinv=1.8
xbias vin 0 ibias en vbp vcn vcp bias
xmain vin 0 fb vref gate vout ibias vcn vcp en sns main_amp
xbulk vin 0 fb vref well ibias vbp en en gate bulk_amp
xpass vin gate vout well 0 sns pass_array
xdiv vout 0 fb t4 t3 t2 t1 t0 vin fb_divider
vvout vout 0 dc 1.2 ac 1 pwl(0 1.2 0.5u 1.2 0.501u 1.1 2u 1.1)
vin vin 0 {vinv}
iib vin ibias 2u
ven en 0 {vinv}
vref vref 0 0.6
vt4 t4 0 {vinv}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.control
set noaskquit
set wr_singlescale
op
let fwd = v(vin) - v(well)
let fbv = v(fb)
let gv = v(gate)
echo "fb_op $&fwd $&fbv $&gv"
destroy all
ac dec 20 1k 1g
let fr = real(v(fb))
let fi = imag(v(fb))
let wr = real(v(well))
let wi = imag(v(well))
wrdata fb_ac.dat fr fi wr wi
destroy all
tran 0.5n 1.5u
let fwd = v(vin) - v(well)
wrdata fb_bound.dat fwd
.endc
.end
