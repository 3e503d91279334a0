tobulkldo step: 50 uA to 5 mA load step with 1 us edges, well and gate monitored
* The load rises from 50 uA at 2 us to 5 mA at 3 us, holds, and falls back from 12 us to 13 us.
* undershoot_mv: VOUT just before the rising edge less its least value after it.
* settle_us: from the rising edge's start until VOUT stays within 1% of its value at 11.5 us.
* well_fwd_mv: the largest VIN - WELL (source-to-well forward bias of the pass device) over the run.
* Then the same step again with BULK_EN low (bulk_amp off, well tied to VIN: the conventional LDO with
* the same pass device), for the datasheet's comparison: undershoot_bulk_off_mv, settle_bulk_off_us.
* Waveforms for the datasheet's plot, written with wrdata into the run's own folder (the working directory):
* step_on.dat and step_off.dat, columns time (s), v(vout) (V), fwd (VIN - WELL, V); bulk_amp on and off.
.param ben_on=1
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd*ben_on}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
il vout 0 pwl(0 50u 2u 50u 3u 5m 12u 5m 13u 50u)
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xcore.well) v(gate)
tran 2n 20u
meas tran vpre find v(vout) at=1.95u
meas tran vmin min v(vout) from=2u to=8u
meas tran vfin find v(vout) at=11.5u
meas tran vpre2 find v(vout) at=11.95u
meas tran vmax2 max v(vout) from=12u to=20u
let undershoot_mv = (vpre - vmin)*1000
let overshoot_mv = (vmax2 - vpre2)*1000
let err = abs(v(vout) - vfin)
let out = (err gt 0.01*vfin) * (time gt 2u) * (time lt 11.5u)
let tlast = vecmax(time*out)
let settle_us = (tlast gt 2u)*(tlast - 2u)*1e6
let fwd = v(vin) - v(xcore.well)
let well_fwd_mv = vecmax(fwd)*1000
let well_fwd_least_mv = vecmin(fwd)*1000
let gslew = abs(deriv(v(gate)))
let gate_slew_v_per_us = vecmax(gslew)/1e6
echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "well_fwd_mv = $&well_fwd_mv"
echo "well_fwd_least_mv = $&well_fwd_least_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "gate_slew_v_per_us = $&gate_slew_v_per_us"
echo "vout_5m_v = $&vfin"
wrdata step_on.dat v(vout) fwd
alterparam ben_on=0
reset
tran 2n 20u
meas tran vpre_off find v(vout) at=1.95u
meas tran vmin_off min v(vout) from=2u to=8u
meas tran vfin_off find v(vout) at=11.5u
let undershoot_bulk_off_mv = (vpre_off - vmin_off)*1000
let err_off = abs(v(vout) - vfin_off)
let out_off = (err_off gt 0.01*vfin_off) * (time gt 2u) * (time lt 11.5u)
let tlast_off = vecmax(time*out_off)
let settle_bulk_off_us = (tlast_off gt 2u)*(tlast_off - 2u)*1e6
echo "undershoot_bulk_off_mv = $&undershoot_bulk_off_mv"
echo "settle_bulk_off_us = $&settle_bulk_off_us"
let fwd = v(vin) - v(xcore.well)
wrdata step_off.dat v(vout) fwd
.endc
.end
