tobulkldo iq: quiescent current from VIN at no load, from a transient
* The whole regulator with its trim comparator held in reset (CMP_RST high, no strobes), no load. EN rises
* at 1 us; iq_ua is the mean VIN current (the 2 uA bench bias included) over 30 to 40 us.
* Then the same run with BULK_EN low (bulk_amp off, well tied to VIN: the conventional LDO with the same pass
* device), for the datasheet's comparison: iq_off_ua, the same mean, and vout_noload_off at 40 us.
.param ben_on=1
.include analog/ldo_top.spice
xtop vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 vtarget strobe cmprst cmpout ldo_top
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
vben ben 0 {vdd*ben_on}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtg vtarget 0 1.2
vstb strobe 0 0
vcr cmprst 0 {vdd}
.control
set noaskquit
save v(vout) i(vin) v(cmpout)
tran 10n 40u
meas tran iavg avg i(vin) from=30u to=40u
let iq_ua = -iavg*1e6
meas tran vout_noload find v(vout) at=40u
meas tran cmpout_v find v(cmpout) at=40u
echo "iq_ua = $&iq_ua"
alterparam ben_on=0
reset
tran 10n 40u
meas tran iavg_off avg i(vin) from=30u to=40u
let iq_off_ua = -iavg_off*1e6
meas tran vout_noload_off find v(vout) at=40u
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
