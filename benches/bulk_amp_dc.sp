tobulkldo bulk_amp_dc: bulk_amp's clamp bound with the floor drive on (I_MAX x R_W <= 0.30 V)
* bias and bulk_amp alone, wired as in ldo_core: VIN from vdd, 2 uA from VIN into IBIAS (VBN), BULK_EN at
* VIN, VREF 0.6 V, FB held at 0.6 V (no step: the high-pass passes none). The well is loaded only by
* bulk_amp's own R_W, so VIN - WELL is the clamp's own figure.
* EN rises from 0 to VIN at 0.1 us; RDY rises about 2 us later and lets I_MAX into the steering pair.
* Each transient runs 60 us past EN's rise and reads VIN - WELL at its end: RDY's delay has passed, and
* the floor servo's FD, charged by 0.1 uA into CFD (about 1.9 pF), has reached VIN (about 20 us; a first
* cut of this bench read at 10 us, when FD was still low, and printed the parking point, 21 mV at tt).
*   fwd_bound_mv: VIN - WELL with GATE at 0 V: the floor drive (XMG off, FD high) turns XMFD on and
*     steers all of I_MAX into R_W, the largest forward bias the clamp allows (row: <= 300 mV).
*   fwd_park_mv: VIN - WELL with GATE at 1.0 V (floor drive off): the parking point, for the record.
* The bias block is its schematic, included here; bulk_amp is the cell under test (extracted in sign-off).
.include analog/bias.spice
.param gate_v=0
xbias vin 0 ibias en vbp vcn vcp bias
xbulk vin 0 fb vref well ibias vbp ben en gate bulk_amp
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 pwl(0 0 0.1u 0 0.11u {vdd})
vben ben 0 {vdd}
vref vref 0 0.6
vfb fb 0 0.6
vgate gate 0 {gate_v}
.control
set noaskquit
save v(vin) v(well)
tran 20n 60.1u
meas tran fwd_end find v(well) at=60.1u
let fwd_bound_mv = (v(vin)[0] - fwd_end)*1000
echo "fwd_bound_mv = $&fwd_bound_mv"
alterparam gate_v = 1.0
reset
tran 20n 60.1u
meas tran park_end find v(well) at=60.1u
let fwd_park_mv = (v(vin)[0] - park_end)*1000
echo "fwd_park_mv = $&fwd_park_mv"
.endc
.end
