cosim_order: trim_sar through ngspice d_cosim (Icarus), bit orders and the SAR search
* Checks the co-simulation wiring used by the trim bench, with no kit model: the port bit
* orders of trim_sar_cosim, the comparator polarity and the search, on four targets, then EN
* falling for 2 us in the middle of a fifth search, then the stored code selected and kept through EN.
*   din  = {clk, rst_n, en, start, cmp, sel, stored[4:0]}   listed [clk rst_n en start cmp sel s4 s3 s2 s1 s0]
*   dout = {done, strobe, trim[4:0], result[4:0]}           listed [done strobe c4 c3 c2 c1 c0 r4 r3 r2 r1 r0]
* c4..c0 is trim, the divider's code (the search's code while sel is high); r4..r0 is result.
* d_cosim puts a vector's bits on the listed nodes MSB first; if that were not so, the reset
* code 16 would read 1 here, and the strobe would sit on another node; en sits between rst_n
* and start, so a swap of it with either would hold the SAR in reset or never start it.
* Run: tests/cases/cosim_order.sh (plain ngspice -b, $ROOT set to the project root), or as a
* bench under signoff, which replaces $ROOT itself.
* Expected: reset_code 16, s1_trial1..5 16 24 20 22 21, final codes 21 0 31 10 with done 1,
* 20 strobes in all (five a search), and code 16 with done 0 right after the async reset;
* then, with EN low from 165 us to 167 us in the fifth search (target 5.5): code 16 with strobe 0
* and done 0 while EN is low, still code 16 and done 0 at 186 us (no done from the cut search, and
* a start that rose while EN was low and stayed high past its rise starts nothing), 2 strobes in
* the cut search, then a new start lands on 5 with done 1, 7 strobes from 150 us. Last, sel falls at
* 226 us with stored = 11 (01011, a pattern unlike any search code here): trim 11 and result 5 at 228 us;
* EN low from 230 to 232 us: trim 11, result 16 at 231 us and trim 11 at 235 us; sel high at 236 us:
* trim 16 (the search's code after EN) at 238 us. A swap of sel with a stored bit, or of trim with
* result, reads otherwise.

.param vdd=1.8
* (signoff appends the corner's own .param vdd after the deck, so this is the plain-run value)

* Trim law (fb_divider) and an ideal latched comparator, as trim_comp behaves:
* VOUT = 1.2 V x (1 + (code - 16) x 0.25%); cmp = 1 when VOUT > VTARGET, latched on strobe.
* The target is a code number tc: VTARGET = VOUT at tc, so tc = n + 0.5 must land on n.
*   search 1: tc 21.5 -> 21    search 2: tc -0.5 -> 0 (every code above)
*   search 3: tc 31.5 -> 31    search 4: tc 10.5 -> 10
*   search 5 (cut by EN) and 6: tc 5.5 -> 5
Vtc tc 0 PWL(0 21.5  38.5u 21.5  38.501u -0.5  74.5u -0.5  74.501u 31.5  110.5u 31.5  110.501u 10.5
+            149u 10.5  149.001u 5.5)
Bcode code 0 V = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
Bres res 0 V = (16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / {vdd}
Bvout vout 0 V = 1.2 * (1 + (v(code) - 16) * 0.0025)
Bvtgt vtarget 0 V = 1.2 * (1 + (v(tc) - 16) * 0.0025)

* Bench signals at VIN levels. CLK 1 MHz, rising edges at 0.5 us + k x 1 us.
* start is held 3 clocks for search 1 (one search from a level) and 1 clock for the others;
* rst_n goes low at 147.0 us, between clock edges, to show the asynchronous reset, and high
* again at 149 us. Search 5 starts at 152 us; EN is low from 165.0 us to 167.0 us, in its third
* trial (code 4 applied at 164.5 us); start rises at 166 us, while EN is low, and stays high to
* 169 us; search 6 starts at 188 us and its done is read at 222 us.
Vclk clk 0 PULSE(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Vrst rst_n 0 PWL(0 0  2u 0  2.001u {vdd}  147u {vdd}  147.001u 0  149u 0  149.001u {vdd})
Ven en 0 PWL(0 {vdd}  165u {vdd}  165.001u 0  167u 0  167.001u {vdd}  230u {vdd}  230.001u 0  232u 0  232.001u {vdd})
Vsel sel 0 PWL(0 {vdd}  226u {vdd}  226.001u 0  236u 0  236.001u {vdd})
* the stored code 01011 (11): s3, s1 and s0 high
Vs4 s4 0 0
Vs3 s3 0 {vdd}
Vs2 s2 0 0
Vs1 s1 0 {vdd}
Vs0 s0 0 {vdd}
Vst start 0 PWL(0 0  4u 0  4.001u {vdd}  7u {vdd}  7.001u 0
+              40u 0  40.001u {vdd}  41u {vdd}  41.001u 0
+              76u 0  76.001u {vdd}  77u {vdd}  77.001u 0
+              112u 0  112.001u {vdd}  113u {vdd}  113.001u 0
+              152u 0  152.001u {vdd}  153u {vdd}  153.001u 0
+              166u 0  166.001u {vdd}  169u {vdd}  169.001u 0
+              188u 0  188.001u {vdd}  189u {vdd}  189.001u 0)

* Comparator: decision of VOUT against VTARGET, latched on strobe's rising edge, held low
* while rst_n or EN is low (CMP_RST), then out at VIN levels as trim_comp's CMP_OUT would be.
acmp [%vd(vout vtarget)] [cmpraw_d] mcmp
.model mcmp adc_bridge in_low=0 in_high=0
anand [rst_n_d en_d] cmprst_d mnand
.model mnand d_nand
alat cmpraw_d strobe_d NULL cmprst_d cmpq_d NULL mlat
.model mlat d_dff
acmpo [cmpq_d] [cmp] mdac

* trim_sar through d_cosim, bridged at VIN levels (threshold VIN/2; bridges' 1 ns delays)
ain [clk rst_n en start cmp sel s4 s3 s2 s1 s0] [clk_d rst_n_d en_d start_d cmp_d sel_d s4_d s3_d s2_d s1_d s0_d] madc
.model madc adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [clk_d rst_n_d en_d start_d cmp_d sel_d s4_d s3_d s2_d s1_d s0_d]
+    [done_d strobe_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d] msar
.model msar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar_cosim.vvp"]
aout [done_d strobe_d c4_d c3_d c2_d c1_d c0_d r4_d r3_d r2_d r1_d r0_d] [done strobe c4 c3 c2 c1 c0 r4 r3 r2 r1 r0] mdac
.model mdac dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
save code res done strobe c4 c0
tran 10n 240u
* logic levels as 0/1, codes as integers
meas tran m_rc find v(code) at=3u
meas tran m_rc4 find v(c4) at=3u
meas tran m_rc0 find v(c0) at=3u
meas tran m_rst find v(strobe) at=3u
meas tran m_rdn find v(done) at=3u
meas tran m_t1 find v(code) at=7.5u
meas tran m_t2 find v(code) at=13.5u
meas tran m_t3 find v(code) at=19.5u
meas tran m_t4 find v(code) at=25.5u
meas tran m_t5 find v(code) at=31.5u
meas tran m_s1st find v(strobe) at=10u
meas tran m_s1d0 find v(done) at=34u
meas tran m_f1 find v(code) at=38u
meas tran m_d1 find v(done) at=38u
meas tran m_f2 find v(code) at=74u
meas tran m_d2 find v(done) at=74u
meas tran m_f3 find v(code) at=110u
meas tran m_d3 find v(done) at=110u
meas tran m_f4 find v(code) at=146u
meas tran m_d4 find v(done) at=146u
meas tran m_ac find v(code) at=147.3u
meas tran m_adn find v(done) at=147.3u
meas tran m_sint integ v(strobe) from=0 to=150u
meas tran m_vhi max v(c4) from=0 to=150u
meas tran m_ec find v(code) at=165.3u
meas tran m_es find v(strobe) at=165.3u
meas tran m_ed find v(done) at=165.3u
meas tran m_ac2 find v(code) at=186u
meas tran m_ad2 find v(done) at=186u
meas tran m_admax max v(done) from=150u to=187u
meas tran m_sint2 integ v(strobe) from=150u to=187u
meas tran m_f5 find v(code) at=222u
meas tran m_d5 find v(done) at=222u
meas tran m_sint3 integ v(strobe) from=150u to=225u
meas tran m_k1 find v(code) at=228u
meas tran m_k1r find v(res) at=228u
meas tran m_k2 find v(code) at=231u
meas tran m_k2r find v(res) at=231u
meas tran m_k3 find v(code) at=235u
meas tran m_k4 find v(code) at=238u
let lv = m_vhi
let reset_code = floor(m_rc + 0.5)
let reset_c4 = floor(m_rc4 / lv + 0.5)
let reset_c0 = floor(m_rc0 / lv + 0.5)
let reset_strobe = floor(m_rst / lv + 0.5)
let reset_done = floor(m_rdn / lv + 0.5)
let s1_trial1 = floor(m_t1 + 0.5)
let s1_trial2 = floor(m_t2 + 0.5)
let s1_trial3 = floor(m_t3 + 0.5)
let s1_trial4 = floor(m_t4 + 0.5)
let s1_trial5 = floor(m_t5 + 0.5)
let s1_strobe_10us = floor(m_s1st / lv + 0.5)
let s1_done_34us = floor(m_s1d0 / lv + 0.5)
let code_t21 = floor(m_f1 + 0.5)
let done_t21 = floor(m_d1 / lv + 0.5)
let code_t0 = floor(m_f2 + 0.5)
let done_t0 = floor(m_d2 / lv + 0.5)
let code_t31 = floor(m_f3 + 0.5)
let done_t31 = floor(m_d3 / lv + 0.5)
let code_t10 = floor(m_f4 + 0.5)
let done_t10 = floor(m_d4 / lv + 0.5)
let async_reset_code = floor(m_ac + 0.5)
let async_reset_done = floor(m_adn / lv + 0.5)
let strobes = floor(m_sint / (lv * 1u) + 0.5)
let en_low_code = floor(m_ec + 0.5)
let en_low_strobe = floor(m_es / lv + 0.5)
let en_low_done = floor(m_ed / lv + 0.5)
let en_after_code = floor(m_ac2 + 0.5)
let en_after_done = floor(m_ad2 / lv + 0.5)
let en_cut_done_max = floor(m_admax / lv + 0.5)
let en_cut_strobes = floor(m_sint2 / (lv * 1u) + 0.5)
let en_restart_code = floor(m_f5 + 0.5)
let en_restart_done = floor(m_d5 / lv + 0.5)
let en_strobes = floor(m_sint3 / (lv * 1u) + 0.5)
echo "reset_code = $&reset_code"
echo "reset_c4 = $&reset_c4"
echo "reset_c0 = $&reset_c0"
echo "reset_strobe = $&reset_strobe"
echo "reset_done = $&reset_done"
echo "s1_trial1 = $&s1_trial1"
echo "s1_trial2 = $&s1_trial2"
echo "s1_trial3 = $&s1_trial3"
echo "s1_trial4 = $&s1_trial4"
echo "s1_trial5 = $&s1_trial5"
echo "s1_strobe_10us = $&s1_strobe_10us"
echo "s1_done_34us = $&s1_done_34us"
echo "code_t21 = $&code_t21"
echo "done_t21 = $&done_t21"
echo "code_t0 = $&code_t0"
echo "done_t0 = $&done_t0"
echo "code_t31 = $&code_t31"
echo "done_t31 = $&done_t31"
echo "code_t10 = $&code_t10"
echo "done_t10 = $&done_t10"
echo "async_reset_code = $&async_reset_code"
echo "async_reset_done = $&async_reset_done"
echo "strobes = $&strobes"
echo "en_low_code = $&en_low_code"
echo "en_low_strobe = $&en_low_strobe"
echo "en_low_done = $&en_low_done"
echo "en_after_code = $&en_after_code"
echo "en_after_done = $&en_after_done"
echo "en_cut_done_max = $&en_cut_done_max"
echo "en_cut_strobes = $&en_cut_strobes"
echo "en_restart_code = $&en_restart_code"
echo "en_restart_done = $&en_restart_done"
echo "en_strobes = $&en_strobes"
let stored_trim = floor(m_k1 + 0.5)
let stored_result = floor(m_k1r + 0.5)
let stored_en_low_trim = floor(m_k2 + 0.5)
let stored_en_low_result = floor(m_k2r + 0.5)
let stored_after_en_trim = floor(m_k3 + 0.5)
let search_sel_trim = floor(m_k4 + 0.5)
echo "stored_trim = $&stored_trim"
echo "stored_result = $&stored_result"
echo "stored_en_low_trim = $&stored_en_low_trim"
echo "stored_en_low_result = $&stored_en_low_result"
echo "stored_after_en_trim = $&stored_after_en_trim"
echo "search_sel_trim = $&search_sel_trim"
.endc
.end
