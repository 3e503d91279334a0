tobulkldo main_amp_dc: main_amp's open-loop DC gain, FB to OUT
* main_amp alone, fed by the bias block (analog/bias.spice, schematic, included here): 2 uA into IBIAS,
* EN at VIN, VIN at the corner's vdd. VREF 0.6 V; VOUT held at 1.2 V by a source, so CC and CX carry
* no DC and XMLD sinks its 20 uA from that source; OUT loaded by nothing else.
* FB is swept around VREF twice: a coarse sweep (0.1 mV steps) finds the FB at which OUT crosses its
* mid-range, 0.75 V; a fine sweep (1 uV steps, +-1 mV about that point) gives dOUT/dFB there.
* SNS (the current limit's sense input) on VSS: no sense finger here, so the limit's cascode carries nothing.
*   gain_db: open-loop DC gain FB to OUT at OUT = 0.75 V, dB (architecture budget: at least 60 dB).
*   fb_mv: the FB - VREF at which OUT is at 0.75 V, mV (systematic offset, for information).
.include analog/bias.spice
xamp vin 0 fb vref out vout ibias vcn vcp en 0 main_amp
xbias vin 0 ibias en vbp vcn vcp bias
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 {vdd}
vref vref 0 0.6
vvout vout 0 1.2
vfb fb 0 0.6
.control
set noaskquit
dc vfb 0.59 0.61 1e-4
meas dc fbc when v(out)=0.75 cross=1
let lo = fbc - 1e-3
let hi = fbc + 1e-3
let fb_mv = (fbc - 0.6)*1000
set fbmv = "$&fb_mv"
dc vfb $&lo $&hi 1e-6
let a = deriv(v(out))
meas dc slope find a when v(out)=0.75 cross=1
let gain_db = 20*log10(abs(slope))
echo "gain_db = $&gain_db"
echo "fb_mv = $fbmv"
.endc
.end
