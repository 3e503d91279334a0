tobulkldo trim: the whole regulator trimmed by its own comparator and SAR logic, the code kept through EN
* ldo_top (all analog blocks as transistors) with trim_sar co-simulated in Icarus through d_cosim.
* 0-3 us: SAR and comparator in reset (code 16), load 2.5 mA, VTARGET 1.2 V on the tester pad, sel high
* (production test: TRIM is the search's code).
* 3 us: reset released; start at 4 us; five trials of SETTLE = 5 clocks at 1 MHz; done near 34.5 us.
* Trim at 2.5 mA (design review R5). After done: 2.5 mA held, 5 mA from 40 us, then the load ramps to
* 0 from 46 us to 56 us and is held at no load to 90 us: the reads before the EN cycle (39.5, 45.5, 90 us).
* The code kept (design review of the drawn core, F3 and F3'): at 90 us the tester writes the search's
* result into the store (a 5-bit register standing for the SoC's fuses: XSPICE d_dff on result, clocked
* by the bench's store pulse) which drives trim_sar's stored port; sel falls at 91 us (mission mode) and
* the tester's clock stops at 92.2 us, as in the field. The load ramps to 2.5 mA from 93 to 94 us; EN is
* low from 95 to 105 us; EN high at 105 us. The reads after the EN cycle: 2.5 mA at 129.5 us, 5 mA
* (from 130 us) at 135.5 us, and no load (ramp from 136 to 146 us) at 180 us, the same settling times
* as before it. The load is compliant throughout, I = IL(t) x (1 - exp(-VOUT / 50 mV)), so while EN is
* low VOUT falls to near ground, not below it as an ideal sink would drive it (equal to IL(t) within
* 1e-10 at 1.2 V). The pwl list ends on a flat segment to 1 s: a B-source pwl extends its last segment's
* slope past its last point.
* untrimmed_err_pct: |VOUT - 1.2| / 1.2 at code 16 and 2.5 mA, before the search.
* trimmed_err_pct: the largest |VOUT - 1.2| / 1.2 over the static loads 2.5 mA, 5 mA and 0, after it.
* kept_err_pct: the same over the three reads after the EN cycle (project row trim_kept).
* kept_shift_pct: the largest |VOUT after - VOUT before| / 1.2 V over the three loads (row trim_kept_shift).
* result_code: the search's result at 89 us (read by the tester); kept_code: TRIM at the end.
* code, vout_2m5: the code the SAR left and VOUT at 2.5 mA after it, for the post step benches/trim_drift.py,
*   which holds that code and reads VOUT at 0 and 85 C (design review of the first whole circuit, D3).
.include analog/ldo_top.spice
xtop vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 vtarget strobe cmprst cmpout ldo_top
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 pwl(0 {vdd} 95u {vdd} 95.001u 0 105u 0 105.001u {vdd})
vben ben 0 {vdd}
vtg vtarget 0 1.2
bil vout 0 i = pwl(time, 0, 2.5m, 40u, 2.5m, 41u, 5m, 46u, 5m, 56u, 0, 93u, 0, 94u, 2.5m, 130u, 2.5m, 131u, 5m, 136u, 5m, 146u, 0, 1, 0) * (1 - exp(-max(v(vout), 0) / 50m))
* bench logic signals at VIN levels: CLK 1 MHz (rising edges at 0.5 us + k x 1 us), stopped at 92.2 us (low)
vclkr clkr 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
bclk clk 0 v = time < 92.2u ? v(clkr) : 0
vsel sel 0 pwl(0 {vdd} 91u {vdd} 91.001u 0)
vsto store 0 pwl(0 0 90u 0 90.001u {vdd} 90.5u {vdd} 90.501u 0)
vrst rst_n 0 pwl(0 0 3u 0 3.001u {vdd})
vcr cmprst 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vst start 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
* trim_sar through d_cosim (Icarus); bit orders as checked by the project's cosim_order case:
* din = {clk, rst_n, en, start, cmp, sel, stored[4:0]}, dout = {done, strobe, trim[4:0], result[4:0]},
* MSB first on the listed nodes; en is the regulator's EN, which resets the search while low
ain [clk rst_n en start cmpout sel store] [clk_d rst_n_d en_d start_d cmp_d sel_d store_d] madc
.model madc adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [clk_d rst_n_d en_d start_d cmp_d sel_d s4_d s3_d s2_d s1_d s0_d] [done_d strobe_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d] msar
.model msar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_cosim.vvp"]
aout [done_d strobe_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d] [done strobe t4 t3 t2 t1 t0 r4 r3 r2 r1 r0] mdac
.model mdac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
* the store: result[4:0] taken on the store pulse's rising edge (stored[4:0] is 0 before it, and sel is high)
ast4 r4_d store_d null null s4_d null mdff
ast3 r3_d store_d null null s3_d null mdff
ast2 r2_d store_d null null s2_d null mdff
ast1 r1_d store_d null null s1_d null mdff
ast0 r0_d store_d null null s0_d null mdff
.model mdff d_dff ic=0
* trtol 1: with the default 7, a 1 ns step across the StrongARM's regeneration let the solver land
* the comparator's hold latch in its other state for one point (comparator bench).
.option trtol=1
.control
set noaskquit
save v(vin) v(vout) v(en) v(cmpout) v(done) v(strobe) v(t4) v(t3) v(t2) v(t1) v(t0) v(r4) v(r3) v(r2) v(r1) v(r0)
tran 5n 180u
meas tran vunt find v(vout) at=3.9u
meas tran cmp_pre_v find v(cmpout) at=3.9u
meas tran done_v find v(done) at=38u
meas tran v25 find v(vout) at=39.5u
meas tran v50 find v(vout) at=45.5u
meas tran v00 find v(vout) at=90u
meas tran v00b find v(vout) at=85u
meas tran k25 find v(vout) at=129.5u
meas tran k50 find v(vout) at=135.5u
meas tran k00 find v(vout) at=180u
meas tran ven_low_min min v(vout) from=95u to=105u
meas tran vinv find v(vin) at=89u
meas tran r4v find v(r4) at=89u
meas tran r3v find v(r3) at=89u
meas tran r2v find v(r2) at=89u
meas tran r1v find v(r1) at=89u
meas tran r0v find v(r0) at=89u
let untrimmed_err_pct = abs(vunt - 1.2)/1.2*100
let e25 = abs(v25 - 1.2)/1.2*100
let e50 = abs(v50 - 1.2)/1.2*100
let e00 = abs(v00 - 1.2)/1.2*100
let trimmed_err_pct = max(max(e25, e50), e00)
let ke25 = abs(k25 - 1.2)/1.2*100
let ke50 = abs(k50 - 1.2)/1.2*100
let ke00 = abs(k00 - 1.2)/1.2*100
let kept_err_pct = max(max(ke25, ke50), ke00)
let kept_shift_pct = max(max(abs(k25 - v25), abs(k50 - v50)), abs(k00 - v00))/1.2*100
let result_code = (16*r4v + 8*r3v + 4*r2v + 2*r1v + r0v)/vinv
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
echo "result_code = $&result_code"
echo "kept_code = $&code_end"
echo "kept_err_pct = $&kept_err_pct"
echo "kept_shift_pct = $&kept_shift_pct"
echo "vout_en_low_min = $&ven_low_min"
.endc
.end
