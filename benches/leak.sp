tobulkldo leak: pass device leakage with the gate at main_amp's highest output and a forward-biased well (design review R4)
* bias and main_amp, wired as in ldo_core (VIN from vdd, 2 uA from VIN into IBIAS, EN at VIN, VREF 0.6 V), with FB
* overdriven high (0.7 V) so that main_amp's OUT goes to its highest level; OUT drives pass_array's gate.
* pass_array: S at VIN, D held at 1.2 V by an ideal source (vd), WELL held at VIN - 0.22 V, the largest quiescent
* forward bias of the plan's budget [0.03, 0.22] V. main_amp's VOUT pin (CC's plate) sits on its own 1.2 V source.
* Operating point. The project judges it at ff_hot only; it runs at every corner.
* leak_ua: the pass device's drain current into the 1.2 V source, uA (budget <= 5 uA at ff_hot); it includes the
*   drain-to-well junction's leakage, which reaches VOUT the same way.
* The current limit's sense finger (pass_array's SNS) drains into main_amp's limit as in ldo_core, not into vd.
* out_high_mv: VIN - OUT, mV (plan: main_amp's output high >= VIN - 0.15 V, that is <= 150).
xbias vin 0 ibias en vbp vcn vcp bias
xmain vin 0 fb vref out vcc ibias vcn vcp en sns main_amp
xpass vin out vd well 0 sns pass_array
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 {vdd}
vref vref 0 0.6
vfb fb 0 0.7
vd vd 0 1.2
vcc vcc 0 1.2
vw well 0 {vdd - 0.22}
.control
set noaskquit
op
let leak_ua = i(vd)*1e6
let out_high_mv = (v(vin) - v(out))*1000
echo "leak_ua = $&leak_ua"
echo "out_high_mv = $&out_high_mv"
.endc
.end
