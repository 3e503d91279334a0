comp: trim_comp input offset, decision delay, idle current and kickback (one mismatch sample)
* From reset (CMP_RST high, STROBE low), CMP_RST released, then 221 strobes at 10 MHz while
* INP ramps from INN-8 mV to INN+8 mV (+-5.7 sigma of the 1.4 mV target, +-8 sigma of the
* sigma seen): 0.073 mV a strobe,
* 22 us of strobes, ~19 s of one core (signoff sim, 30 samples at -j 2: 4 min 50 s).
* offset_mv : INP-INN at which OUT first goes high: the mean of v(inp)-v(inn) 1 ns before the
*             strobe that flipped OUT and 1 ns before the one ahead of it (resolution +-0.036 mV;
*             read on the node, so the ramp's lag through 1 kohm x 50 pF, 20 uV, and any
*             kickback left over are included)
* delay_ns  : STROBE 50% to OUT 50% at 3 mV overdrive beyond this sample's offset (the strobe
*             41 steps after the flip; OUT was reset low in the precharge before it)
* dflip_ns  : STROBE 50% to OUT 50% at the flip itself (overdrive <= 0.073 mV)
* idle_na   : VIN current, STROBE low, CMP_RST low, OUT high, after the last strobe
* idle_rst_na : VIN current, STROBE low, CMP_RST high (power-up reset, before the first strobe)
* kick_uv   : largest |INP - its source| over the run (kickback on the 50 pF of VOUT)
* out_rst_v : OUT with CMP_RST high at start (must be 0); out_rst2_v: OUT after CMP_RST
*             is raised again with OUT high (must be 0); out_hold_v: OUT held high, STROBE
*             low, CMP_RST low, 1 us after the last strobe (must be VIN)

.param vcm=1.2 vspan=8m nstep=220 tper=100n t0=1.2u
.param tend={t0+nstep*tper}

Vvin vin 0 {vdd}
Vvss vss 0 0
* INN: the VTARGET pad, forced
Vinn inn 0 {vcm}
* INP: VOUT of the regulator: its 50 pF, fed through 1 kohm (about the regulator's output
* impedance near its crossover), so a kick stays on the node for ~50 ns as it would on chip
Vinps inps 0 PWL(0 {vcm-vspan} {t0} {vcm-vspan} {tend+tper/2} {vcm+vspan+vspan/nstep})
Rinp inps inp 1k
Cinp inp 0 50p
* STROBE: 10 MHz, 50 ns high, 0.5 ns edges, nstep+1 pulses from t0, then low
Vstb strobe 0 PULSE(0 {vdd} {t0} 0.5n 0.5n 49.5n {tper} {nstep+1})
* CMP_RST: high from power-up to 1.0 us, released before the first strobe; a 20 ns pulse in the
* middle of each precharge (so every decision starts from OUT = 0 and its STROBE-to-OUT delay
* can be read), none after the last strobe (OUT then holds); raised again at the end
Vrst1 rst1 0 PWL(0 {vdd} 1.0u {vdd} 1.001u 0 {tend+1.2u} 0 {tend+1.201u} {vdd})
Vrst2 rst2 0 PULSE(0 {vdd} {t0+65n} 0.5n 0.5n 20n {tper} {nstep})
Brst rst 0 V = max(v(rst1), v(rst2))
* adc_bridge input and wiring on OUT
Cout out 0 5f

Xdut vin vss inp inn strobe rst out trim_comp

* Truncation-error control tighter than the default (trtol 7): with the default, a 1 ns step
* across the latch's regeneration let Newton land the hold latch in its other state at one time
* point (a false OUT pulse with s and r both low); steps of 0.05 ns, or trtol=1, never do.
.option trtol=1

.csparam t0={t0} tper={tper} nstep={nstep} vspan={vspan} tend={tend}

.control
save v(vin) v(inn) v(out) v(strobe) v(inp) v(inps) i(vvin)
let tstop = tend + 1.8u
tran 1n $&tstop 0 5n
let vh = 0.5*v(vin)[0]
let vstep = 2*vspan/nstep
* the flip: strobe kf is the first to set OUT; strobe kf-1 still gave 0
meas tran tflip when v(out)=vh rise=1
let kf = floor((tflip - t0)/tper)
let tk = t0 + kf*tper - 1n
let tkm = tk - tper
meas tran vinp_k find v(inp) at=$&tk
meas tran vinp_km find v(inp) at=$&tkm
meas tran vinn_k find v(inn) at=$&tk
let offset_mv = 1000*(0.5*(vinp_k + vinp_km) - vinn_k)
meas tran tsf when v(strobe)=vh rise=1 td=$&tk
* 3 mV beyond the flip (or the last strobe)
let kd = kf + floor(3m/vstep + 0.5)
if kd > nstep
  let kd = nstep
end
let tk3 = t0 + kd*tper - 1n
meas tran vinp_3 find v(inp) at=$&tk3
let od3_mv = 1000*(vinp_3 - vinn_k) - offset_mv
meas tran ts3 when v(strobe)=vh rise=1 td=$&tk3
meas tran to3 when v(out)=vh rise=1 td=$&tk3
let delay_ns = 1e9*(to3 - ts3)
let dflip_ns = 1e9*(tflip - tsf)
* idle windows: STROBE low for 1 us at each end
let ti1 = tend + 0.6u
let ti2 = tend + 1.1u
let to2 = tend + 1.7u
meas tran iidle avg i(vvin) from=$&ti1 to=$&ti2
meas tran iidle_rst avg i(vvin) from=0.5u to=1.0u
meas tran out_rst_v find v(out) at=0.9u
meas tran out_hold_v find v(out) at=$&ti2
meas tran out_rst2_v find v(out) at=$&to2
* kickback: node minus source, less the ramp's steady lag (slope x 1 kohm x 50 pF)
let lag = vstep/tper*1k*50p
let kick = abs(v(inp) - v(inps) + lag)
let tkb = t0 + 0.5u
let tke = tend - 0.1u
meas tran kmax max kick from=$&tkb to=$&tke
let idle_na = -1e9*iidle
let idle_rst_na = -1e9*iidle_rst
let kick_uv = 1e6*kmax
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "od3_mv = $&od3_mv"
echo "dflip_ns = $&dflip_ns"
echo "idle_na = $&idle_na"
echo "idle_rst_na = $&idle_rst_na"
echo "kick_uv = $&kick_uv"
echo "out_rst_v = $&out_rst_v"
echo "out_hold_v = $&out_hold_v"
echo "out_rst2_v = $&out_rst2_v"
.endc
.end
