* divider: block bench of fb_divider, all 32 trim codes at VOUT = 1.2 V, current, tree resistance, VOUT to FB in AC
* VOUT is an ideal 1.2 V source. The regulator forces FB = 0.6 V, so at each code the VOUT it would
* give is 0.6 V / (FB/VOUT): vimp = 0.6 x 1.2 / V(FB). Steps and span are of vimp, in % of 1.2 V.
VVOUT VOUT 0 dc 1.2 ac 1
VVIN VIN 0 dc {vdd}
* the code as a swept voltage, its bits as ideal VIN-level sources (LSB T0)
VCODE CODE 0 dc 16
BT0 T0 0 V = {vdd} * (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
BT1 T1 0 V = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
BT2 T2 0 V = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
BT3 T3 0 V = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
BT4 T4 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
XDUT VOUT 0 FB T4 T3 T2 T1 T0 VIN fb_divider
CFB FB 0 0.5p       $ the two amplifiers' input gates, with margin
ITEST 0 FB dc 0 ac 0 $ test current into FB, for the tree's resistance
.control
save v(fb) v(vin) vvout#branch v(xdut.tap0) v(xdut.tap16) v(xdut.tap31)
dc vcode 0 31 1
let vimp = 0.6 * 1.2 / v(fb)
let law = 1.2 * (1 + (vector(32) - 16) * 0.0025)
let stp = (vimp[1,31] - vimp[0,30]) / 1.2 * 100
let step_min_pct = vecmin(stp)
let step_max_pct = vecmax(stp)
let monotonic = step_min_pct gt 0
let span_lo_pct = (vimp[0] / 1.2 - 1) * 100
let span_hi_pct = (vimp[31] / 1.2 - 1) * 100
let nominal_err_pct = (vimp[16] / 1.2 - 1) * 100
let law_err_max_pct = vecmax(abs(vimp / law - 1)) * 100
let current_ua = -vvout#branch[16] * 1e6
* leakage of the off switches flows through the on path: FB against its own tap, codes 0, 16, 31
let lk = abs(v(fb)[0] - v(xdut.tap0)[0])
let lk = max(lk, abs(v(fb)[16] - v(xdut.tap16)[16]))
let leak_uv = max(lk, abs(v(fb)[31] - v(xdut.tap31)[31])) * 1e6
print step_min_pct step_max_pct monotonic span_lo_pct span_hi_pct nominal_err_pct law_err_max_pct current_ua leak_uv
* VOUT to FB at code 16 with 0.5 pF on FB (for main_amp's pair and bulk_amp's CHP): the string's Thevenin
* resistance and the tree against that load, and XCFF from VOUT across them. Printed: FB's phase against VOUT at
* 2 MHz and 6 MHz (near the loop's crossover and the gate loop's no-load crossover), and FB's gain at 6 MHz and
* 100 MHz over its DC value (XCFF holds it near 1 where the bare divider's FB pole would take it down)
ac dec 50 1k 10g
let g = mag(v(fb)) / mag(v(fb)[0])
meas ac ph2 find vp(fb) at=2e6
meas ac ph6 find vp(fb) at=6e6
meas ac g6 find g at=6e6
meas ac g100 find g at=100e6
let fb_phase_2m_deg = ph2 * 180 / 3.14159265
let fb_phase_6m_deg = ph6 * 180 / 3.14159265
let fb_gain_6m = g6
let fb_gain_100m = g100
print fb_phase_2m_deg fb_phase_6m_deg fb_gain_6m fb_gain_100m
* tree resistance at code 16: 1 A of AC into FB, drop from FB to the selected tap at 1 kHz
alter vvout acmag = 0
alter itest acmag = 1
ac dec 1 1k 10k
let r_tree_kohm = real(v(fb)[0] - v(xdut.tap16)[0]) / 1e3
let r_fb_kohm = real(v(fb)[0]) / 1e3
let tree_pole_mhz = 1 / (2 * 3.14159265 * r_tree_kohm * 1e3 * 0.5e-12) / 1e6
print r_tree_kohm r_fb_kohm tree_pole_mhz
.endc
.end
