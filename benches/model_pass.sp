tobulkldo model_pass: pass_array's DC current for the model's fitted I(VSG, VSW, VSD)
* pass_array alone (extracted where drawn), source and well from fixed sources, the gate swept from VIN
* (off) down to 0.2 V, so VSG runs from 0 to VIN - 0.2 V: weak to strong inversion. Every combination of
* the well's forward bias VSW (0, 0.1, 0.2, 0.3 V: parked to past the clamp's bound) and of VSD (0.25,
* 0.4, 0.6 V: VOUT at VIN 1.6 V in the step's dip to VIN 1.8 V at no load).
* Written by benches/model.py's run: one file a combination, pass_<vsw mV>_<vsd mV>.dat, columns
* v(g) and the drain current (A, into the drain's source). Nothing is printed as a figure here.
.param vinv=1.8
xpass s g d w 0 sn pass_array
* the current limit's sense finger (SNS) on its own source at the drain's voltage: the fit is the pass current into VOUT
vsn sn 0 1.2
vs s 0 {vinv}
vg g 0 0
vd d 0 1.2
vw w 0 {vinv}
.control
set noaskquit
set wr_singlescale
let vin_v = @vs[dc]
foreach vsw 0 0.1 0.2 0.3
  foreach vsd 0.25 0.4 0.6
    let wv = vin_v - $vsw
    let dv = vin_v - $vsd
    alter vw = $&wv
    alter vd = $&dv
    alter vsn = $&dv
    dc vg 0.2 $&vin_v 0.01
    let idr = i(vd)
    let tag_w = $vsw*1000
    let tag_d = $vsd*1000
    wrdata pass_{$&tag_w}_{$&tag_d}.dat idr
    destroy all
  end
end
.endc
.end
