tobulkldo startup: EN rising with VIN present, then VIN ramping with EN high (design review R1, R6)
* The whole regulator (ldo_top), comparator held in reset (CMP_RST at VIN, STROBE 0, VTARGET 1.2 V), trim code 16
* (T4 at VIN, T3..T0 at 0), BULK_EN at VIN, at no load plus a 50 uA load. Logic inputs are tied to VIN (EN is VIN
* times a 0/1 control), so they never stand above the supply while it ramps. VREF is an ideal 0.6 V.
* The 2 uA bias source and the 50 uA load are compliant: they carry their full current once they have about
* 0.15 V across them and fall to zero with it (i = I0 (1 - exp(-V/50 mV))), so neither drives a node past a
* rail while VIN or VOUT is near 0.
* Part A (mode 0, 12 us): VIN at vdd; EN rises from 0 to VIN at 2 us (10 ns edge).
*   settle_us: from EN's rise (2 us) until VOUT stays within 1% of its value at the end of the run.
*   overshoot_mv: VOUT's peak after EN's rise above that final value (0 if none).
*   well_fwd_en_mv: the largest VIN - WELL (pass device's source-to-well forward bias) in part A.
* Part B (mode 1, 60 us): EN high (at VIN); VIN ramps from 0 to vdd in 50 us, then holds 10 us.
*   vin_alive_v: the VIN at which main_amp is alive, meaning its output follows FB: the lowest VIN from which VOUT
*     stays within 1% of its final value (VOUT at the end of the run), that is the loop holds FB at VREF. Below
*     it VOUT is either in dropout (too low, the amplifier only has to hold the gate low, which its nfet sinks
*     do long before the amplifier works) or above the set point (the amplifier fails to pull the gate up).
*     The figure cannot read below about 1.19 V plus the dropout at 50 uA, where VOUT first reaches the window;
*     the plan's 1.3 V is above that floor, so the figure decides it (plan: <= 1.3 V).
*   vin_gate_drive_v: for the record, the lowest VIN from which the gate stays below VIN - 0.3 V (the pass
*     device driven on). It reads the nfet sinks pulling the gate low, not gain: it is not the alive figure.
*   vout_at_1v3: VOUT when VIN passes 1.3 V (plan: regulating, about 1.2 V).
*   well_fwd_ramp_mv: the largest VIN - WELL in part B.
* well_fwd_mv: the largest VIN - WELL over both parts (project row: <= 300 mV).
* Probes: v(xtop.xcore.well), v(xtop.gate).
.param m=0
.include analog/ldo_top.spice
xtop vin 0 vout vref ibias en vin vin 0 0 0 0 vtarget 0 vin cmp_out ldo_top
vin vin 0 pwl(0 {(1-m)*vdd} 50u {vdd})
venc enc 0 pwl(0 {m} 2u {m} 2.01u 1)
ben en 0 v = v(vin)*v(enc)
bib vin ibias i = 2u*(1 - exp(-max(v(vin,ibias),0)/0.05))
bil vout 0 i = 50u*(1 - exp(-max(v(vout),0)/0.05))
vref vref 0 0.6
vtarget vtarget 0 1.2
.control
set noaskquit
save v(vin) v(vout) v(xtop.gate) v(xtop.xcore.well)
* part A: EN rising with VIN present
tran 5n 12u 0 5n
set pa = $curplot
meas tran vfin_a find v(vout) at=11.99u
meas tran vmax_a max v(vout) from=2u to=12u
let err_a = abs(v(vout) - vfin_a)
let out_a = (err_a gt 0.01*vfin_a) * (time gt 2u)
let tlast_a = vecmax(time*out_a)
let settle_us = (tlast_a gt 2u)*(tlast_a - 2u)*1e6
let os_a = vmax_a - vfin_a
let overshoot_mv = (os_a gt 0)*os_a*1000
let fwd_a = v(vin) - v(xtop.xcore.well)
let well_fwd_en_mv = vecmax(fwd_a)*1000
echo "settle_us = $&settle_us"
echo "overshoot_mv = $&overshoot_mv"
echo "well_fwd_en_mv = $&well_fwd_en_mv"
echo "vout_en_v = $&vfin_a"
* part B: VIN ramping with EN high
alterparam m = 1
reset
tran 20n 60u 0 20n
meas tran vfin_b find v(vout) at=59.99u
meas tran vout_at_1v3 find v(vout) when v(vin)=1.3 rise=1
let err_b = abs(v(vout) - vfin_b)
let out_b = err_b gt 0.01*vfin_b
let vin_alive_v = vecmax(v(vin)*out_b)
let gate_off = (v(vin) - v(xtop.gate)) le 0.3
let vin_gate_drive_v = vecmax(v(vin)*gate_off)
let fwd_b = v(vin) - v(xtop.xcore.well)
let well_fwd_ramp_mv = vecmax(fwd_b)*1000
let wfa = {$pa}.well_fwd_en_mv
let well_fwd_mv = (wfa gt well_fwd_ramp_mv)*wfa + (wfa le well_fwd_ramp_mv)*well_fwd_ramp_mv
echo "vin_alive_v = $&vin_alive_v"
echo "vin_gate_drive_v = $&vin_gate_drive_v"
echo "vout_at_1v3 = $&vout_at_1v3"
echo "well_fwd_ramp_mv = $&well_fwd_ramp_mv"
echo "vout_ramp_v = $&vfin_b"
echo "well_fwd_mv = $&well_fwd_mv"
.endc
.end
