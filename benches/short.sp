tobulkldo short: 1 Ohm from VOUT to ground for 20 us, then opened, under 50 uA and under 5 mA (design review of the drawn core, F2)
* ldo_core at the corner's VIN, trim code 16, EN and BULK_EN high, VREF an ideal 0.6 V, 2 uA into IBIAS. The load
* is compliant (i = I0 (1 - exp(-V/50 mV))), so it carries I0 once VOUT has about 0.15 V and never drives VOUT
* below ground while the short holds it near 0 V. I0 is 50 uA in the first run and 5 mA in the second.
* The short: a resistance from VOUT to ground whose logarithm is a PWL of time, 1 GOhm (open) to 1 Ohm in 10 ns
* (geometric: a tenfold fall every 1.1 ns) at 2 us, held at 1 Ohm to 22 us, back to 1 GOhm in 10 ns from 22 us;
* the run ends at 28 us. A B source i = v(VOUT) x 10^v(lg) carries it: v(lg) is the log10 of its conductance.
* Time step (the known traps: a sharp edge needs a fine step; the well's spike at the short's edge lasts under
* 1 ns): at most 2 ns over the run, and at most 0.4 ns for 400 ns from 10 ns before the short and for 1 us from
* 10 ns before its opening, where two pulse trains on their own nodes (vgr1, vgr2) put a breakpoint every 0.4 ns.
* Figures of each run, named by load (50u, 5m):
*   short_current_LOAD_ma: mean VIN current over the short's last 10 us (12 to 22 us), mA; the bench's 2 uA
*     bias included, as in the iq bench.
*   short_ipeak_LOAD_ma: the largest VIN current of the run, mA (for the record).
*   short_imax_late_LOAD_ma: the largest VIN current from 1 us after the short begins (3 us) until it opens
*     (22 us), mA, the 2 uA bias included: the limit's hold once the edge's transient has passed.
*   short_gate_min_LOAD_v: the gate's least value over the run, V (its edge couples it below VSS).
*   short_gate_below_LOAD_ns: the total time over the run that the gate is below 0 V (VSS), ns: the indicator
*     v(gate) < 0 integrated over time (trapezoidal, on the simulator's time points).
*   short_fwd_LOAD_mv: the largest VIN - WELL at any instant of the run, mV.
*   short_peak_LOAD_v: VOUT's largest value after the short ends (from 22 us), V.
*   short_recovery_LOAD_us: from the opening (22 us) until VOUT stays within 1% of its value at 27.9 us, us.
*   short_vout_LOAD_mv: VOUT at 21.9 us, mV; short_gate_LOAD_v: the gate at 21.9 us, V (for the record).
*   short_isense_LOAD_ua: the current limit's sense current at 21.9 us (the bench's ammeter vsns, SNS to SNSM), uA;
*   short_ratio_LOAD: the pass device's current there (into the 1 Ohm and the load) over the sense current.
* short_50u.dat, short_5m.dat (wrdata, in the run's own folder): time (s), v(vout) (V), fwd (VIN - WELL, V),
*   ivin (VIN current, A), v(gate) (V).
* The rows take the worse of the two runs: short_current_ma, short_fwd_mv, short_peak_v, short_recovery_us,
* short_imax_late_ma (the larger); short_gate_min_v (the lower, for the record).
.param iload=50u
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
bil vout 0 i = {iload}*(1 - exp(-max(v(vout),0)/0.05))
vlg lg 0 pwl(0 -9 2u -9 2.01u 0 22u 0 22.01u -9)
vgr1 gr1 0 pulse(0 1 1.99u 0.4n 0.4n 0.4n 1.6n 250)
rgr1 gr1 0 1k
vgr2 gr2 0 pulse(0 1 21.99u 0.4n 0.4n 0.4n 1.6n 625)
rgr2 gr2 0 1k
bsh vout 0 i = v(vout)*pow(10, v(lg))
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(gate) v(xcore.well) i(vin) i(vsns)
* run 1: 50 uA
tran 1n 28u 0 2n
let fwd = v(vin) - v(xcore.well)
meas tran ia_1 avg i(vin) from=12u to=22u
meas tran imin_1 min i(vin)
meas tran vpk_1 max v(vout) from=22u to=28u
meas tran vfin_1 find v(vout) at=27.9u
meas tran vsh_1 find v(vout) at=21.9u
meas tran gsh_1 find v(gate) at=21.9u
meas tran isn_1 find i(vsns) at=21.9u
meas tran iml_1 min i(vin) from=3u to=22u
meas tran gmn_1 min v(gate)
let gbelow = v(gate) lt 0
meas tran gbl_1 integ gbelow from=0 to=28u
let short_current_50u_ma = -ia_1*1000
let short_ipeak_50u_ma = -imin_1*1000
let short_imax_late_50u_ma = -iml_1*1000
let short_gate_min_50u_v = gmn_1
let short_gate_below_50u_ns = gbl_1*1e9
let short_fwd_50u_mv = vecmax(fwd)*1000
let short_peak_50u_v = vpk_1
let err = abs(v(vout) - vfin_1)
let out = (err gt 0.01*vfin_1) * (time gt 22u)
let tlast = vecmax(time*out)
let short_recovery_50u_us = (tlast gt 22u)*(tlast - 22u)*1e6
let short_vout_50u_mv = vsh_1*1000
let short_gate_50u_v = gsh_1
let short_isense_50u_ua = isn_1*1e6
let short_ratio_50u = (vsh_1 + 50u*(1 - exp(-vsh_1/0.05)))/isn_1
echo "short_current_50u_ma = $&short_current_50u_ma"
echo "short_ipeak_50u_ma = $&short_ipeak_50u_ma"
echo "short_imax_late_50u_ma = $&short_imax_late_50u_ma"
echo "short_gate_min_50u_v = $&short_gate_min_50u_v"
echo "short_gate_below_50u_ns = $&short_gate_below_50u_ns"
echo "short_fwd_50u_mv = $&short_fwd_50u_mv"
echo "short_peak_50u_v = $&short_peak_50u_v"
echo "short_recovery_50u_us = $&short_recovery_50u_us"
echo "short_vout_50u_mv = $&short_vout_50u_mv"
echo "short_gate_50u_v = $&short_gate_50u_v"
echo "short_isense_50u_ua = $&short_isense_50u_ua"
echo "short_ratio_50u = $&short_ratio_50u"
let ivin = -i(vin)
wrdata short_50u.dat v(vout) fwd ivin v(gate)
set p1 = $curplot
* run 2: 5 mA
alterparam iload=5m
reset
tran 1n 28u 0 2n
let fwd = v(vin) - v(xcore.well)
meas tran ia_2 avg i(vin) from=12u to=22u
meas tran imin_2 min i(vin)
meas tran vpk_2 max v(vout) from=22u to=28u
meas tran vfin_2 find v(vout) at=27.9u
meas tran vsh_2 find v(vout) at=21.9u
meas tran gsh_2 find v(gate) at=21.9u
meas tran isn_2 find i(vsns) at=21.9u
meas tran iml_2 min i(vin) from=3u to=22u
meas tran gmn_2 min v(gate)
let gbelow = v(gate) lt 0
meas tran gbl_2 integ gbelow from=0 to=28u
let short_current_5m_ma = -ia_2*1000
let short_ipeak_5m_ma = -imin_2*1000
let short_imax_late_5m_ma = -iml_2*1000
let short_gate_min_5m_v = gmn_2
let short_gate_below_5m_ns = gbl_2*1e9
let short_fwd_5m_mv = vecmax(fwd)*1000
let short_peak_5m_v = vpk_2
let err = abs(v(vout) - vfin_2)
let out = (err gt 0.01*vfin_2) * (time gt 22u)
let tlast = vecmax(time*out)
let short_recovery_5m_us = (tlast gt 22u)*(tlast - 22u)*1e6
let short_vout_5m_mv = vsh_2*1000
let short_gate_5m_v = gsh_2
let short_isense_5m_ua = isn_2*1e6
let short_ratio_5m = (vsh_2 + 5m*(1 - exp(-vsh_2/0.05)))/isn_2
echo "short_current_5m_ma = $&short_current_5m_ma"
echo "short_ipeak_5m_ma = $&short_ipeak_5m_ma"
echo "short_imax_late_5m_ma = $&short_imax_late_5m_ma"
echo "short_gate_min_5m_v = $&short_gate_min_5m_v"
echo "short_gate_below_5m_ns = $&short_gate_below_5m_ns"
echo "short_fwd_5m_mv = $&short_fwd_5m_mv"
echo "short_peak_5m_v = $&short_peak_5m_v"
echo "short_recovery_5m_us = $&short_recovery_5m_us"
echo "short_vout_5m_mv = $&short_vout_5m_mv"
echo "short_gate_5m_v = $&short_gate_5m_v"
echo "short_isense_5m_ua = $&short_isense_5m_ua"
echo "short_ratio_5m = $&short_ratio_5m"
let ivin = -i(vin)
wrdata short_5m.dat v(vout) fwd ivin v(gate)
* the rows: the worse of the two runs
let a = {$p1}.short_current_50u_ma
let short_current_ma = (a gt short_current_5m_ma)*a + (a le short_current_5m_ma)*short_current_5m_ma
let a = {$p1}.short_fwd_50u_mv
let short_fwd_mv = (a gt short_fwd_5m_mv)*a + (a le short_fwd_5m_mv)*short_fwd_5m_mv
let a = {$p1}.short_peak_50u_v
let short_peak_v = (a gt short_peak_5m_v)*a + (a le short_peak_5m_v)*short_peak_5m_v
let a = {$p1}.short_recovery_50u_us
let short_recovery_us = (a gt short_recovery_5m_us)*a + (a le short_recovery_5m_us)*short_recovery_5m_us
let a = {$p1}.short_imax_late_50u_ma
let short_imax_late_ma = (a gt short_imax_late_5m_ma)*a + (a le short_imax_late_5m_ma)*short_imax_late_5m_ma
let a = {$p1}.short_gate_min_50u_v
let short_gate_min_v = (a lt short_gate_min_5m_v)*a + (a ge short_gate_min_5m_v)*short_gate_min_5m_v
echo "short_current_ma = $&short_current_ma"
echo "short_fwd_mv = $&short_fwd_mv"
echo "short_peak_v = $&short_peak_v"
echo "short_recovery_us = $&short_recovery_us"
echo "short_imax_late_ma = $&short_imax_late_ma"
echo "short_gate_min_v = $&short_gate_min_v"
.endc
.end
