tobulkldo toggle: BULK_EN switched under a 5 mA load
* ldo_core at the corner's VIN, trim code 16, 5 mA from the start. BULK_EN falls at 10 us and rises again at
* 30 us, 10 ns edges (design review of the first whole circuit, D4: the mode switch under load was never
* simulated).
*   toggle_dip_mv: the largest fall of VOUT below its value just before either edge.
*   toggle_peak_mv: the largest rise of VOUT above it.
*   toggle_fwd_mv: the largest VIN - WELL over the run (project row: at most 350 mV, the specification's bound
*     on forward bias).
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 30u 0 30.01u {vdd})
* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
il vout 0 5m
.control
set noaskquit
tran 2n 50u
meas tran va find v(vout) at=9.9u
meas tran vb find v(vout) at=29.9u
meas tran mina min v(vout) from=10u to=29.9u
meas tran maxa max v(vout) from=10u to=29.9u
meas tran minb min v(vout) from=30u to=50u
meas tran maxb max v(vout) from=30u to=50u
let fwd = v(vin) - v(xcore.well)
meas tran fwdmax max fwd
let da = va - mina
let db = vb - minb
let pa = maxa - va
let pb = maxb - vb
let toggle_dip_mv = 1000*((da gt db)*da + (da le db)*db)
let toggle_peak_mv = 1000*((pa gt pb)*pa + (pa le pb)*pb)
let toggle_fwd_mv = fwdmax*1000
echo "toggle_dip_mv = $&toggle_dip_mv"
echo "toggle_peak_mv = $&toggle_peak_mv"
echo "toggle_fwd_mv = $&toggle_fwd_mv"
.endc
.end
