tobulkldo drive: the largest load that holds VOUT within 2% of its no-load value, bulk_amp on and off
* ldo_core at the corner's VIN (1.6 V at ss_cold, where the pass device is weakest), trim code 16, VREF an
* ideal 0.6 V. A DC sweep of the load from 0 to 30 mA, once with BULK_EN high and once low. With bulk_amp on,
* its floor drive forward-biases the pass device's well once main_amp's output nears its floor, so the
* same device carries more current before the output drops (design review of the first whole circuit, D1).
*   iload_on_ma, iload_off_ma: the load at which VOUT first falls 2% below its no-load value.
*   bulk_drive_gain: their ratio (project row, at least 1.12 at ss_cold).
*   well_fwd_drive_mv: VIN - WELL at the load iload_on_ma, bulk on (for the record).
.param ben_on=1
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {ben_on*vdd}
* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* The load is compliant (known traps): i = I0 (1 - exp(-V/50 mV)), I0 the swept source vil in volts read as
* amperes. Near 1.2 V it is I0 exactly; once the current limit (main_amp) holds the pass current below I0 it
* lets VOUT fall towards 0 V instead of driving it below ground, where the sweep would not converge.
vil il 0 0
bil vout 0 i = v(il) * (1 - exp(-v(vout)/0.05))
.control
set noaskquit
dc vil 0 30m 50u
let v0 = v(vout)[0]
let vth = 0.98*v0
meas dc i_on when v(vout)=$&vth fall=1
let fwd = v(vin) - v(xcore.well)
meas dc fwd_on find fwd at=i_on
set p1 = $curplot
alterparam ben_on = 0
reset
dc vil 0 30m 50u
let v0 = v(vout)[0]
let vth = 0.98*v0
meas dc i_off when v(vout)=$&vth fall=1
let iload_on_ma = {$p1}.i_on*1000
let iload_off_ma = i_off*1000
let bulk_drive_gain = {$p1}.i_on/i_off
let well_fwd_drive_mv = {$p1}.fwd_on*1000
echo "iload_on_ma = $&iload_on_ma"
echo "iload_off_ma = $&iload_off_ma"
echo "bulk_drive_gain = $&bulk_drive_gain"
echo "well_fwd_drive_mv = $&well_fwd_drive_mv"
.endc
.end
