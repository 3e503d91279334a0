tobulkldo fast: a 50 uA to 5 mA step with 100 ns edges, bulk_amp on and off, and the output impedance at 5 mA
* Design review of the first whole circuit, D1 and D6: the specified step (1 us edges) is slow next to the
* gate loop, so this faster edge shows what the well path buys and how CC's local loop rings.
* The load rises from 50 uA at 2 us to 5 mA at 2.1 us and holds to 6 us; the run is made with BULK_EN high and
* again with BULK_EN low (bulk_amp off, well tied to VIN: the same pass device in a conventional LDO).
* Time step 0.2 ns: VOUT rings near 60 MHz after such an edge, and a 5 ns step reads the undershoot low.
*   undershoot_fast_mv, undershoot_fast_off_mv: VOUT at 1.95 us less its least value after the edge.
*   bulk_step_gain: undershoot_fast_off_mv / undershoot_fast_mv (project row, >= 1.2).
*   ring_cycles, ring_cycles_off: half the number of VOUT's extrema after 2 us that lie more than 2 mV from
*     VOUT at 5.9 us (project row ring_fast, <= 3, bulk on).
*   well_fwd_fast_mv: the largest VIN - WELL over the run with bulk_amp on.
*   settle_fast_us, settle_fast_off_us: from the edge's start (2 us) until VOUT stays within 1% of its value
*     at 5.9 us, measured as the step bench measures settle_us.
*   fast_on.dat, fast_off.dat (wrdata, in the run's own folder): time (s), v(vout) (V), fwd (VIN - WELL, V).
* Then AC at 5 mA, bulk_amp on: a 1 A AC current into VOUT, so v(VOUT) is the output impedance.
*   zout_over_cap_db: the largest ratio, 1 MHz to 1 GHz, of the output impedance over the bare 50 pF's
*     impedance at the same frequency, dB (a resonance shows as a peak above 0 dB).
*   zout_peak_mhz, zout_peak_ohm: where that largest ratio lies, and the impedance there.
.param ben_on=1 iac=0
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
il vout 0 dc {5m*iac} ac {iac} pwl(0 50u 2u 50u 2.1u 5m 6u 5m)
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xcore.well)
tran 0.2n 6u 0 0.2n
set pon = $curplot
meas tran vpre find v(vout) at=1.95u
meas tran vmin min v(vout) from=2u to=6u
meas tran vfin find v(vout) at=5.9u
let undershoot_fast_mv = (vpre - vmin)*1000
let fwd = v(vin) - v(xcore.well)
let well_fwd_fast_mv = vecmax(fwd)*1000
let x = v(vout)
let n = length(x)
let s = deriv(x) gt 0
let ch = abs(s[1,n-1] - s[0,n-2])
let big = abs(x[1,n-1] - vfin) gt 2m
let late = time[1,n-1] gt 2u
let cb = ch*big*late
let ring_cycles = mean(cb)*length(cb)/2
echo "undershoot_fast_mv = $&undershoot_fast_mv"
echo "ring_cycles = $&ring_cycles"
echo "well_fwd_fast_mv = $&well_fwd_fast_mv"
let err = abs(v(vout) - vfin)
let out = (err gt 0.01*vfin) * (time gt 2u) * (time lt 5.9u)
let tlast = vecmax(time*out)
let settle_fast_us = (tlast gt 2u)*(tlast - 2u)*1e6
echo "settle_fast_us = $&settle_fast_us"
wrdata fast_on.dat v(vout) fwd
alterparam ben_on=0
reset
tran 0.2n 6u 0 0.2n
meas tran vpre_off find v(vout) at=1.95u
meas tran vmin_off min v(vout) from=2u to=6u
meas tran vfin_off find v(vout) at=5.9u
let undershoot_fast_off_mv = (vpre_off - vmin_off)*1000
let x = v(vout)
let n = length(x)
let s = deriv(x) gt 0
let ch = abs(s[1,n-1] - s[0,n-2])
let big = abs(x[1,n-1] - vfin_off) gt 2m
let late = time[1,n-1] gt 2u
let cb = ch*big*late
let ring_cycles_off = mean(cb)*length(cb)/2
let ufm = {$pon}.undershoot_fast_mv
let bulk_step_gain = undershoot_fast_off_mv/ufm
echo "undershoot_fast_off_mv = $&undershoot_fast_off_mv"
echo "ring_cycles_off = $&ring_cycles_off"
echo "bulk_step_gain = $&bulk_step_gain"
let err_off = abs(v(vout) - vfin_off)
let out_off = (err_off gt 0.01*vfin_off) * (time gt 2u) * (time lt 5.9u)
let tlast_off = vecmax(time*out_off)
let settle_fast_off_us = (tlast_off gt 2u)*(tlast_off - 2u)*1e6
echo "settle_fast_off_us = $&settle_fast_off_us"
let fwd = v(vin) - v(xcore.well)
wrdata fast_off.dat v(vout) fwd
alterparam ben_on=1
alterparam iac=1
reset
ac dec 40 1meg 1g
let f = real(frequency)
let z = abs(v(vout))
let zc = 1/(2*pi*f*50p)
let r = z/zc
let rpk = vecmax(r)
let zpk = vecmax(z*(r ge rpk))
let fpk = vecmax(f*(r ge rpk))
let zout_peak_ohm = zpk
let zout_peak_mhz = fpk/1e6
let zout_over_cap_db = 20*log10(rpk)
echo "zout_peak_ohm = $&zout_peak_ohm"
echo "zout_peak_mhz = $&zout_peak_mhz"
echo "zout_over_cap_db = $&zout_over_cap_db"
.endc
.end
