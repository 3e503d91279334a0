tobulkldo clamp: bulk_amp's well clamp with its input overdriven both ways (design review R1)
* bias and bulk_amp alone, wired as in ldo_core: VIN from vdd, 2 uA from VIN into IBIAS, EN and BULK_EN at VIN,
* VREF 0.6 V. FB is swept by a DC sweep from 0.3 V to 0.9 V in 1 mV steps (300 mV of overdrive each way).
* The well is loaded only by bulk_amp's own R_W (no pass device), so VIN - WELL is the clamp's own bound.
* It is a DC bound: a fast fall of the pass gate couples into WELL past it for some tens of ns (startup bench).
* fwd_max_mv: largest VIN - WELL over the sweep, the clamp's bound I_MAX x R_W (plan: <= 300 mV, all corners).
* fwd_min_mv: least VIN - WELL over the sweep (about 0; negative means the well above VIN).
* fwd_q_mv: VIN - WELL at FB = VREF = 0.6 V, the quiescent point (plan: about half the bound).
* range_mv: FB span over which VIN - WELL goes from 90% to 10% of fwd_max (plan: >= 50 mV, +-25 mV).
* fb10_mv, fb90_mv: the FB levels (mV) at those two points, for the record.
* well_gain: the largest |d(VIN - WELL)/dFB| over the sweep (V/V).
* Second part, BULK_EN at 0 and FB at 0.3 V (the overdrive that asks for the most forward bias):
* off_fwd_mv: VIN - WELL; must be about 0 (well tied to VIN through R_W, I_MAX off).
xbias vin 0 ibias en vbp vcn vcp bias
xbulk vin 0 fb vref well ibias vbp ben bulk_amp
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd}
vref vref 0 0.6
vfb fb 0 0.6
.control
set noaskquit
save v(vin) v(well)
dc vfb 0.3 0.9 1m
let fwd = v(vin) - v(well)
let fwdmax = vecmax(fwd)
let fwd_max_mv = fwdmax*1000
let fwd_min_mv = vecmin(fwd)*1000
meas dc fwdq find fwd at=0.6
let fwd_q_mv = fwdq*1000
let th90 = 0.9*fwdmax
let th10 = 0.1*fwdmax
meas dc fb90 when fwd=$&th90 fall=1
meas dc fb10 when fwd=$&th10 fall=1
let range_mv = (fb10 - fb90)*1000
let fb90_mv = fb90*1000
let fb10_mv = fb10*1000
let wg = abs(deriv(fwd))
let well_gain = vecmax(wg)
echo "fwd_max_mv = $&fwd_max_mv"
echo "fwd_min_mv = $&fwd_min_mv"
echo "fwd_q_mv = $&fwd_q_mv"
echo "range_mv = $&range_mv"
echo "fb90_mv = $&fb90_mv"
echo "fb10_mv = $&fb10_mv"
echo "well_gain = $&well_gain"
* second part: bulk_amp disabled, FB at the low end
alter vben dc = 0
alter vfb dc = 0.3
op
let off_fwd_mv = (v(vin) - v(well))*1000
echo "off_fwd_mv = $&off_fwd_mv"
.endc
.end
