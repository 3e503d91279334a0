tobulkldo model_div: fb_divider's tap fraction at every code, its current, and load_cap's capacitance
* fb_divider alone with VOUT held at 1.2 V by a source and its logic from VIN; one operating point a
* code (0 to 31). load_cap alone on a second source, 1.2 V with an AC drive: C = Im(I) / (2 pi f V) at 1 MHz, in pF.
* The model bench (benches/model.py) parses the log's lines "div CODE FB IDIV" and "cload_pf C" (no figures here).
.param vinv=1.8
xdiv vout 0 fb t4 t3 t2 t1 t0 vin fb_divider
vin vin 0 {vinv}
vvout vout 0 1.2
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xload vl 0 load_cap
vvl vl 0 dc 1.2 ac 1
.control
set noaskquit
let vin_v = @vin[dc]
let code = 0
while code lt 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v4 = b4*vin_v
  let v3 = b3*vin_v
  let v2 = b2*vin_v
  let v1 = b1*vin_v
  let v0 = b0*vin_v
  alter vt4 = $&v4
  alter vt3 = $&v3
  alter vt2 = $&v2
  alter vt1 = $&v1
  alter vt0 = $&v0
  op
  let fbv = v(fb)
  let idv = -i(vvout)
  echo "div $&code $&fbv $&idv"
  destroy all
  let code = code + 1
end
ac lin 1 1meg 1meg
let cl = -imag(i(vvl))/(2*3.14159265358979*1e6)*1e12
echo "cload_pf $&cl"
.endc
.end
