tobulkldo vload: VOUT against load from no load through the current limit to a 1 Ohm short (DC), for the datasheet
* ldo_core at the corner's VIN, trim code 16, EN and BULK_EN high, VREF an ideal 0.6 V, 2 uA into IBIAS. The load
* is a conductance from VOUT to ground, i = v(VOUT) x 10^v(lg), so it is compliant at every point: a DC sweep of
* v(lg) from -9 (1 GOhm, no load) to 0 (1 Ohm) in steps of 0.05 decades passes the regulated range, the limit and
* the short.
*   vload.dat (wrdata, in the run's own folder): columns v(lg), iload (A), v(vout) (V), ivin (A, from VIN),
*     fwd (VIN - WELL, V), v(gate) (V).
*   vout_noload_v: VOUT at 1 GOhm.
*   ilim_2pct_ma: the load current at which VOUT first falls 2 % below its no-load value, mA (the limit's onset).
*   ilim_short_ma: the load current into 1 Ohm, mA; ivin_short_ma: the VIN current there, mA.
*   ilim_peak_ma: the largest load current of the sweep, mA.
*   fwd_short_mv: VIN - WELL at 1 Ohm, mV.
*   isense_noload_ua, isense_5m_ua: the current limit's sense current (the bench's ammeter vsns, SNS to SNSM) at
*     no load and where the load passes 5 mA, uA.
*   sense_ratio_onset, sense_ratio_short: the load current over the sense current, at the 2 % point and at 1 Ohm
*     (the pass device also carries the divider's and the minimum load's 32 uA, under 0.3 % of either).
*   servo_gate_fb_v: FB where the servo gate's FBLO (bulk_amp) crosses VIN / 2 as VOUT falls into the limit: the
*     floor servo is held off below it.
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns snsm ldo_core
* the sense current: pass_array's SNS into main_amp's limit input SNSM through the bench's own ammeter
vsns sns snsm 0
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd}
* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vlg lg 0 -9
bld vout 0 i = v(vout)*pow(10, v(lg))
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(gate) v(fb) v(lg) v(xcore.well) v(xcore.xbulk.fblo) i(vin) i(vsns)
dc vlg -9 0 0.05
let iload = v(vout)*exp(2.302585093*v(lg))
let ivin = -i(vin)
let fwd = v(vin) - v(xcore.well)
let n = length(iload)
let v0 = v(vout)[0]
let vth = 0.98*v0
meas dc lg2 when v(vout)=$&vth fall=1
meas dc ilim_2pct find iload at=lg2
let ilim_2pct_ma = ilim_2pct*1000
let ilim_short_ma = iload[n-1]*1000
let ivin_short_ma = ivin[n-1]*1000
let ilim_peak_ma = vecmax(iload)*1000
let fwd_short_mv = fwd[n-1]*1000
let vhalf = v(vin)[0]/2
meas dc lgs when v(xcore.xbulk.fblo)=$&vhalf rise=1
meas dc servo_gate_fb_v find v(fb) at=lgs
let vout_noload_v = v0
let isn = i(vsns)
let isense_noload_ua = isn[0]*1e6
meas dc lg5 when iload=5m rise=1
meas dc isn5 find isn at=lg5
let isense_5m_ua = isn5*1e6
meas dc isn2 find isn at=lg2
let sense_ratio_onset = ilim_2pct/isn2
let sense_ratio_short = iload[n-1]/isn[n-1]
echo "vout_noload_v = $&vout_noload_v"
echo "ilim_2pct_ma = $&ilim_2pct_ma"
echo "ilim_peak_ma = $&ilim_peak_ma"
echo "ilim_short_ma = $&ilim_short_ma"
echo "ivin_short_ma = $&ivin_short_ma"
echo "fwd_short_mv = $&fwd_short_mv"
echo "isense_noload_ua = $&isense_noload_ua"
echo "isense_5m_ua = $&isense_5m_ua"
echo "sense_ratio_onset = $&sense_ratio_onset"
echo "sense_ratio_short = $&sense_ratio_short"
echo "servo_gate_fb_v = $&servo_gate_fb_v"
wrdata vload.dat iload v(vout) ivin fwd v(gate)
.endc
.end
