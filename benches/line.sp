tobulkldo line: VOUT at VIN 1.6 V against VOUT at VIN 1.8 V, both at 5 mA
* dev_pct = |VOUT(1.6 V) - VOUT(1.8 V)| / VOUT(1.8 V) x 100, at every corner (the corner sets process
* and temperature; VIN is swept here over the specified range).
* tail_vsd_mv, bulk_tail_vsd_mv: the source-drain voltage of main_amp's tail and of bulk_amp's preamp
* tail (with its enable switch) at VIN 1.6 V, 5 mA (design review R6: >= 100 mV at ss_cold).
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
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
vin vin 0 {vdd}
il vout 0 5m
.control
set noaskquit
dc vin 1.6 1.8 0.01
meas dc v16 find v(vout) at=1.6
meas dc v18 find v(vout) at=1.8
let dev_pct = abs(v16 - v18)/v18*100
let line_mv_per_v = (v18 - v16)/0.2*1000
echo "dev_pct = $&dev_pct"
echo "line_mv_per_v = $&line_mv_per_v"
let tvsd = v(vin) - v(xcore.xmain.tail)
let bvsd = v(vin) - v(xcore.xbulk.tail)
meas dc tail_vsd find tvsd at=1.6
meas dc bulk_tail_vsd find bvsd at=1.6
let tail_vsd_mv = tail_vsd*1000
let bulk_tail_vsd_mv = bulk_tail_vsd*1000
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "bulk_tail_vsd_mv = $&bulk_tail_vsd_mv"
.endc
.end
