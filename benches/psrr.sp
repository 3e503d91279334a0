tobulkldo psrr: rejection of ripple on VIN at 5 mA
* psrr_10k_db = -20 log10 |vout/vin| at 10 kHz, 1 V AC on VIN; the reference and bias are ideal.
* Then the same sweep with BULK_EN low (bulk_amp off, well tied to VIN: the conventional LDO with the same
* pass device), for the datasheet's comparison: psrr_10k_off_db.
* psrr_on.dat, psrr_off.dat (wrdata, in the run's own folder): frequency (Hz), rejection (dB).
.param ben_on=1
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb gate gate sns sns ldo_core
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd*ben_on}
* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vin vin 0 dc {vdd} ac 1
il vout 0 5m
.control
set noaskquit
set wr_singlescale
set wr_vecnames
ac dec 20 100 100meg
let rej = -db(v(vout))
meas ac psrr_1k_db find rej at=1k
meas ac psrr_10k_db find rej at=10k
meas ac psrr_100k_db find rej at=100k
meas ac psrr_1m_db find rej at=1meg
meas ac psrr_worst_db min rej
wrdata psrr_on.dat rej
alterparam ben_on=0
reset
ac dec 20 100 100meg
let rej_off = -db(v(vout))
meas ac psrr_10k_off_db find rej_off at=10k
wrdata psrr_off.dat rej_off
.endc
.end
