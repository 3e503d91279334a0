tobulkldo park: the well's quiescent point and the untrimmed error, operating points only
* ldo_core at the corner's VIN, trim code 16, VREF an ideal 0.6 V, BULK_EN high. Run with mismatch (30 samples
* at tt): each sample keeps its draw across the two operating points.
*   well_park_mv: VIN - WELL at no load (project row: 0 to 100 mV in every sample; the high-pass input sets
*     it by design, not by the amplifiers' offsets, design review of the first whole circuit, D1 and D2).
*   untrimmed_err_pct: (VOUT - 1.2 V) / 1.2 V x 100 at code 16 and 2.5 mA, the trim's load, signed (project
*     rows: 3 sigma at most 2.5%, |mean| at most 0.5%; D2).
.param iload=0
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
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
il vout 0 {iload}
.control
set noaskquit
op
let well_park_mv = (v(vin) - v(xcore.well))*1000
set p0 = $curplot
alterparam iload = 2.5m
reset
op
let untrimmed_err_pct = (v(vout) - 1.2)/1.2*100
let wp = {$p0}.well_park_mv
echo "well_park_mv = $&wp"
echo "untrimmed_err_pct = $&untrimmed_err_pct"
.endc
.end
