tobulkldo model_step: the transistors' step and settled VOUT against which the model is compared
* The whole circuit as benches/step.sp wires it (ldo_core, code 16, EN high), through the same netlists.
*   1. Settled VOUT, operating points: load 0 and 5 mA at VIN 1.8 V and 1.6 V (log lines
*      "settled ILOAD VIN VOUT VG VFWD"; VG the pass gate, VFWD = VIN - WELL).
*   2. The step of benches/step.sp, 50 uA to 5 mA from 2 us to 3 us (1 us edge), to 11 us, with bulk_amp on
*      and with BULK_EN low; VOUT written to step_tr_on.dat and step_tr_off.dat (time, VOUT, VIN - WELL, gate).
* VIN for the step is the corner's vdd. Parsed by the model bench (benches/model.py); no figures here.
.param ben_on=1 vinv={vdd} idc=0 kstep=1
* the corner's VIN as a source, so that the control block can restore it for the step
vpv pv 0 {vdd}
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
vin vin 0 {vinv}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vinv}
vben ben 0 {vinv*ben_on}
vt4 t4 0 {vinv}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
ildc vout 0 {idc}
il vout 0 pwl(0 {50u*kstep} 2u {50u*kstep} 3u {5m*kstep} 12u {5m*kstep})
.control
set noaskquit
set wr_singlescale
let vstep = @vpv[dc]
* 1. settled VOUT: no step load (kstep 0), a DC load idc
foreach vv 1.8 1.6
  foreach ii 0 5e-3
    alterparam kstep=0
    alterparam idc=$ii
    alterparam vinv=$vv
    reset
    op
    let vo = v(vout)
    let vgt = v(gate)
    let fw = v(vin) - v(xcore.well)
    echo "settled $ii $vv $&vo $&vgt $&fw"
    destroy all
  end
end
* 2. the step, bulk_amp on, then off
alterparam kstep=1
alterparam idc=0
alterparam vinv=$&vstep
reset
save v(vout) v(vin) v(xcore.well) v(gate)
tran 2n 11u
let fwd = v(vin) - v(xcore.well)
let vg = v(gate)
wrdata step_tr_on.dat v(vout) fwd vg
destroy all
alterparam ben_on=0
reset
save v(vout) v(vin) v(xcore.well) v(gate)
tran 2n 11u
let fwd = v(vin) - v(xcore.well)
let vg = v(gate)
wrdata step_tr_off.dat v(vout) fwd vg
.endc
.end
