tobulkldo iq: quiescent current from VIN at no load, from a transient, and each block's share of it
* The whole regulator with its trim comparator held in reset (CMP_RST high, no strobes), no load. EN rises
* at 1 us; iq_ua is the mean VIN current (the 2 uA bench bias included) over 30 to 40 us.
* Then the same run with BULK_EN low (bulk_amp off, well tied to VIN: the conventional LDO with the same pass
* device), for the datasheet's comparison: iq_off_ua, the same mean, and vout_noload_off at 40 us.
* Shares (first run, BULK_EN high): a second copy of the regulator in the same deck, its blocks wired as
* ldo_core and ldo_top wire them but with a 0 V ammeter in each block's VIN lead and in main_amp's and the
* divider's VOUT leads, gives the mean of each over the same window (uA):
*   iq_main_ua     main_amp from VIN (tail and folded branches), iq_minload_ua its minimum load from VOUT,
*   iq_bulk_ua     bulk_amp, iq_bias_ua the bias block with the bench's 2 uA,
*   iq_div_ua      fb_divider (string from VOUT and switch tree from VIN), iq_comp_na trim_comp (nA),
*   iq_rest_na     the rest of the copy's VIN current (pass device leakage, load capacitor; nA);
* iq_copy_diff_ua is the copy's whole VIN current less iq_ua: near zero while the copy's wiring is ldo_top's.
.param ben_on=1
.include analog/ldo_top.spice
xtop vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 vtarget strobe cmprst cmpout ldo_top
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
vben ben 0 {vdd*ben_on}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vtg vtarget 0 1.2
vstb strobe 0 0
vcr cmprst 0 {vdd}
* the copy for the shares, on its own supply vin_s and nodes *_s; control inputs shared with the first
vins vin_s 0 {vdd}
ibs vs_bias ibias_s 2u
vabias vin_s vs_bias 0
vamain vin_s vs_main 0
vabulk vin_s vs_bulk 0
vadiv vin_s vs_div 0
vacomp vin_s vs_comp 0
vamlo vout_s vo_main 0
vadvo vout_s vo_div 0
xbias_s vs_bias 0 ibias_s en vbp_s vcn_s vcp_s bias
xmain_s vs_main 0 fb_s vref gate_s vo_main ibias_s vcn_s vcp_s en sns_s main_amp
xbulk_s vs_bulk 0 fb_s vref well_s ibias_s vbp_s ben en gate_s bulk_amp
xpass_s vin_s gate_s vout_s well_s 0 sns_s pass_array
xdiv_s vo_div 0 fb_s t4 t3 t2 t1 t0 vs_div fb_divider
xload_s vout_s 0 load_cap
xcomp_s vs_comp 0 vout_s vtarget strobe cmprst cmpout_s trim_comp
.control
set noaskquit
save v(vout) i(vin) v(cmpout) i(vins) i(vabias) i(vamain) i(vabulk) i(vadiv) i(vacomp) i(vamlo) i(vadvo)
tran 50n 40u
meas tran iavg avg i(vin) from=30u to=40u
let iq_ua = -iavg*1e6
meas tran vout_noload find v(vout) at=40u
meas tran cmpout_v find v(cmpout) at=40u
echo "iq_ua = $&iq_ua"
meas tran is_all avg i(vins) from=30u to=40u
meas tran is_bias avg i(vabias) from=30u to=40u
meas tran is_main avg i(vamain) from=30u to=40u
meas tran is_bulk avg i(vabulk) from=30u to=40u
meas tran is_divin avg i(vadiv) from=30u to=40u
meas tran is_comp avg i(vacomp) from=30u to=40u
meas tran is_mlo avg i(vamlo) from=30u to=40u
meas tran is_divo avg i(vadvo) from=30u to=40u
let iq_main_ua = is_main*1e6
let iq_minload_ua = is_mlo*1e6
let iq_bulk_ua = is_bulk*1e6
let iq_bias_ua = is_bias*1e6
let iq_div_ua = (is_divin + is_divo)*1e6
let iq_comp_na = is_comp*1e9
let iq_copy_ua = -is_all*1e6
let iq_rest_na = (iq_copy_ua - iq_main_ua - iq_minload_ua - iq_bulk_ua - iq_bias_ua - iq_div_ua)*1e3 - iq_comp_na
let iq_copy_diff_ua = iq_copy_ua - iq_ua
echo "iq_main_ua = $&iq_main_ua"
echo "iq_minload_ua = $&iq_minload_ua"
echo "iq_bulk_ua = $&iq_bulk_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "iq_div_ua = $&iq_div_ua"
echo "iq_comp_na = $&iq_comp_na"
echo "iq_rest_na = $&iq_rest_na"
echo "iq_copy_diff_ua = $&iq_copy_diff_ua"
alterparam ben_on=0
reset
tran 50n 40u
meas tran iavg_off avg i(vin) from=30u to=40u
let iq_off_ua = -iavg_off*1e6
meas tran vout_noload_off find v(vout) at=40u
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
