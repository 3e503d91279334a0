tobulkldo trim: the whole regulator trimmed by its own comparator and SAR logic, then held at static loads
* ldo_top (all analog blocks as transistors) with trim_sar co-simulated in Icarus through d_cosim.
* 0-3 us: SAR and comparator in reset (code 16), load 2.5 mA, VTARGET 1.2 V on the tester pad.
* 3 us: reset released; start at 4 us; five trials of SETTLE = 5 clocks at 1 MHz; done near 34.5 us.
* Trim at 2.5 mA (design review R5). After done: 2.5 mA held, 5 mA from 40 us, then the load ramps to
* 0 from 46 us to 56 us and is held at no load to the end.
* untrimmed_err_pct: |VOUT - 1.2| / 1.2 at code 16 and 2.5 mA, before the search.
* trimmed_err_pct: the largest |VOUT - 1.2| / 1.2 over the static loads 2.5 mA, 5 mA and 0, after it.
* code, vout_2m5: the code the SAR left and VOUT at 2.5 mA after it, for the post step benches/trim_drift.py,
*   which holds that code and reads VOUT at 0 and 85 C (design review of the first whole circuit, D3).
.include analog/ldo_top.spice
xtop vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 vtarget strobe cmprst cmpout ldo_top
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd}
vtg vtarget 0 1.2
il vout 0 pwl(0 2.5m 40u 2.5m 41u 5m 46u 5m 56u 0)
* bench logic signals at VIN levels: CLK 1 MHz (rising edges at 0.5 us + k x 1 us)
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrst rst_n 0 pwl(0 0 3u 0 3.001u {vdd})
vcr cmprst 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vst start 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
* trim_sar through d_cosim (Icarus); bit orders as checked by the project's cosim_order case:
* din = {clk, rst_n, en, start, cmp}, dout = {done, strobe, code[4:0]}, MSB first on the listed
* nodes; en is the regulator's EN, which resets the search while low
ain [clk rst_n en start cmpout] [clk_d rst_n_d en_d start_d cmp_d] madc
.model madc adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [clk_d rst_n_d en_d start_d cmp_d] [done_d strobe_d c4_d c3_d c2_d c1_d c0_d] msar
.model msar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_cosim.vvp"]
aout [done_d strobe_d c4_d c3_d c2_d c1_d c0_d] [done strobe t4 t3 t2 t1 t0] mdac
.model mdac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
* trtol 1: with the default 7, a 1 ns step across the StrongARM's regeneration let the solver land
* the comparator's hold latch in its other state for one point (comparator bench).
.option trtol=1
.control
set noaskquit
save v(vin) v(vout) v(cmpout) v(done) v(strobe) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 5n 90u
meas tran vunt find v(vout) at=3.9u
meas tran cmp_pre_v find v(cmpout) at=3.9u
meas tran done_v find v(done) at=38u
meas tran v25 find v(vout) at=39.5u
meas tran v50 find v(vout) at=45.5u
meas tran v00 find v(vout) at=90u
meas tran v00b find v(vout) at=85u
let untrimmed_err_pct = abs(vunt - 1.2)/1.2*100
let e25 = abs(v25 - 1.2)/1.2*100
let e50 = abs(v50 - 1.2)/1.2*100
let e00 = abs(v00 - 1.2)/1.2*100
let trimmed_err_pct = max(max(e25, e50), e00)
let code = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0))/v(vin)
let code_end = code[length(code)-1]
let noload_drift_mv_per_us = (v00 - v00b)*1000/5
echo "untrimmed_err_pct = $&untrimmed_err_pct"
echo "trimmed_err_pct = $&trimmed_err_pct"
echo "code = $&code_end"
echo "err_2m5_pct = $&e25"
echo "err_5m_pct = $&e50"
echo "err_0_pct = $&e00"
echo "vout_2m5 = $&v25"
.endc
.end
