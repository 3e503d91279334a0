tobulkldo pass_dc: pass_array's on-current at its sizing point
* pass_array alone, at the sizing point of its own comment: S and WELL at VIN (the corner's vdd), G at 0.25 V,
* D at 1.224 V (VOUT of the sizing), VSS (the substrate ring) at 0. Operating point, at every corner.
* ion_ma: the drain current into the 1.224 V source, mA (sizing: at least 6 mA, 5 mA and 20% spare).
xpass vin g d vin 0 sn pass_array
* the current limit's sense finger (SNS) on its own 1.224 V source, so ion_ma is the pass device's alone
vsn sn 0 1.224
vin vin 0 {vdd}
vg g 0 0.25
vd d 0 1.224
.control
set noaskquit
op
let ion_ma = i(vd)*1000
echo "ion_ma = $&ion_ma"
.endc
.end
