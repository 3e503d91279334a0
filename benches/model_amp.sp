tobulkldo model_amp: main_amp's gate path for the model (DC transfer, AC from FB and from VOUT, slew)
* main_amp with the bias block, its output on the gate of pass_array (the gate path's real load), the
* pass device's drain on a 1.2 V source (VOUT) and its well at VIN. A DC servo holds the gate at a
* target (vgt): a 1 uS transconductance charges node FBX (1 F, and 1 GOhm to VREF so that the DC matrix is
* never singular), and FB = FBX + vfb's drive, so that at the
* operating point FB is exactly the input that holds the gate there, and at AC and in a short transient
* FBX stays put (1 F). The main loop is open.
*   1. DC: the gate target swept from 0.3 V to VIN - 0.2 V at VIN 1.8 and 1.6 V: FB(gate), the input
*      main_amp needs to hold its output (its finite gain and offset), written amp_dc_<VIN mV>.dat.
*   2. AC at the gate of 50 uA (vg50u) and of 5 mA (vg5m): from FB (VOUT's source quiet; with it the current
*      that the gate's motion pushes into VOUT: the pass device's gm and its gate-drain capacitance) and from VOUT
*      (FB quiet: the path through CC, and the pass device's Cgd), 1 kHz to 1 GHz; with it the current
*      into main_amp's VOUT pin (CC's load on VOUT). Files amp_ac_fb_<tag>.dat, amp_ac_vo_<tag>.dat.
*   3. Transient at the 5 mA gate: FB steps 100 mV up and, 1 us later, to 100 mV below its start: the gate's
*      slew both ways (main_amp's peak current into the gate's capacitance), amp_slew.dat.
* Log lines "amp_op TAG GATE FB I_VOUT" (I_VOUT: the DC current into main_amp's VOUT pin, its minimum load).
* The gate targets are the model bench's (benches/model.py), from its pass device fit; no figures here.
* The current limit is off here: main_amp's SNS on VSS (its cascode carries nothing) and pass_array's sense finger
* drains into VOUT's source, so that the DC transfer swept to low gate voltages (tens of mA in the pass device) is
* the amplifier's own, not the limit's; the limit engages only above the loads that the model covers.
.param vinv=1.8 vg50u=1.2 vg5m=0.6
* the two gate targets as sources, so that the control block can read them
vp50u p50u 0 {vg50u}
vp5m p5m 0 {vg5m}
xbias vin 0 ibias en vbp vcn vcp bias
xamp vin 0 fb vref out vop ibias vcn vcp en 0 main_amp
vsense vout vop 0
xpass vin out vout vin 0 vout pass_array
vvout vout 0 dc 1.2 ac 0
vin vin 0 {vinv}
iib vin ibias 2u
ven en 0 {vinv}
vref vref 0 0.6
vvgt vgt 0 {vg5m}
gsrv 0 fbx vgt out 1u
cfbx fbx 0 1
rfbx fbx vref 1g
vfb fb fbx dc 0 ac 0 pwl(0 0 0.2u 0 0.201u 0.1 1.2u 0.1 1.201u -0.1 3u -0.1)
.nodeset v(fbx)=0.6 v(out)=0.6
.control
set noaskquit
set wr_singlescale
let vin_v = @vin[dc]
let g50u = @vp50u[dc]
let g5m = @vp5m[dc]
* 1. DC transfer at VIN 1.8 V and 1.6 V
let vhi = vin_v - 0.2
dc vvgt 0.3 $&vhi 0.025
let fbv = v(fb)
wrdata amp_dc_1800.dat fbv
destroy all
alter vin = 1.6
alter ven = 1.6
dc vvgt 0.3 1.4 0.025
let fbv = v(fb)
wrdata amp_dc_1600.dat fbv
destroy all
alter vin = $&vin_v
alter ven = $&vin_v
* 2. AC at the two gates
foreach tag 50u 5m
  if $tag eq 50u
    alter vvgt = $&g50u
  else
    alter vvgt = $&g5m
  end
  op
  let vg_op = v(out)
  let fb_op = v(fb)
  let imin_op = i(vsense)
  echo "amp_op $tag $&vg_op $&fb_op $&imin_op"
  destroy all
  alter vfb ac = 1
  alter vvout ac = 0
  ac dec 20 1k 1g
  let hr = real(v(out))
  let hi = imag(v(out))
  let ir = real(i(vvout))
  let ii = imag(i(vvout))
  wrdata amp_ac_fb_{$tag}.dat hr hi ir ii
  destroy all
  alter vfb ac = 0
  alter vvout ac = 1
  ac dec 20 1k 1g
  let hr = real(v(out))
  let hi = imag(v(out))
  let ir = real(i(vsense))
  let ii = imag(i(vsense))
  wrdata amp_ac_vo_{$tag}.dat hr hi ir ii
  destroy all
  alter vvout ac = 0
end
* 3. slew at the 5 mA gate
alter vvgt = $&g5m
tran 1n 2.5u
let vg = v(out)
wrdata amp_slew.dat vg
.endc
.end
