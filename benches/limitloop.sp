tobulkldo limitloop: the current limit's own loop, broken at the pass gate, with 1 Ohm and with 1.25 x the onset on VOUT
* ldo_core at the corner's VIN, trim code 16, EN and BULK_EN high, VREF an ideal 0.6 V, 2 uA into IBIAS.
* Where: one probe between main_amp's output (GO) and the pass gate (GP), as in the loopgate bench. In a short or an
* overload the main loop is saturated and the loop that is closed runs from the gate through the pass device's
* sense finger, the limit's sink and mirrors into main_amp's folded node and back to the gate. Every loop through
* the gate passes this node: the limit's, what is left of the saturated main loop through the divider, and CC's
* local loop (VOUT, CC, folded node, gate, pass device); a probe at the divider sees none but the second. The well
* path does not pass the gate and stays closed, as in use.
* Vi: series voltage injection; Ii: shunt current injection into GO. T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(GO)/v(GP) and Ti = -(1 + i(Vi))/i(Vi) (Tian's double injection, as in the loopgate bench), 10 Hz to
* 1 GHz at 40 points a decade. The margin is read at the first falling and at the last 0 dB crossing and the
* smaller is printed. A case whose loop gain lacks either crossing prints 0 deg and 0 MHz, failing its row.
* Loads, one at a time:
*   short: a plain 1 Ohm resistor from VOUT to ground, nothing beside it (no compliant load).
*   comp: a compliant load i = I0 (1 - exp(-V/50 mV)), as in the short bench, with I0 = 1.25 x the limit's onset.
*     The onset is found first in this deck, at the corner, as the vload bench finds it: a conductance from VOUT to
*     ground, i = v(VOUT) x 10^v(lg), swept in DC from 1 GOhm (lg = -9) to 1 Ohm (lg = 0) in 0.05 decades, and
*     the load current where VOUT first falls 2 % below its value at 1 GOhm. So the case follows the limit.
* Figures (the operating points from an op of the same circuit, probe at DC 0):
*   limit_onset_ma: the onset used, mA.
*   pm_limit_short_deg, pm_limit_comp_deg: the smaller margin of each case, deg; pm_limit_deg: the smaller of the
*     two (project row pm_limit, >= 45 deg).
*   ugf_limit_short_mhz, ugf_limit_comp_mhz: the last crossing's frequency, MHz.
*   gm_limit_short_db, gm_limit_comp_db: gain margin, dB (400 if the phase never reaches -180 deg).
*   vout_comp_v: VOUT under the compliant load, V; vout_short_mv: VOUT on 1 Ohm, mV (for the record).
*   gate_short_v, gate_comp_v: the pass gate, V (for the record: on or off main_amp's floor).
*   isense_short_ua, isense_comp_ua: the sense current (the bench's ammeter vsns, SNS to SNSM), uA (for the record).
.param run=1 rsh=1e12 icomp=0
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb go gp sns snsm ldo_core
* the sense current: pass_array's SNS into main_amp's limit input SNSM through the bench's own ammeter
vsns sns snsm 0
vin vin 0 {vdd}
vref vref 0 0.6
iib vin ibias 2u
ven en 0 {vdd}
vben ben 0 {vdd}
* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* loads: the onset sweep's conductance (1 GOhm outside the sweep), the short (1 TOhm when off: 1.2 pA) and the
* compliant load (off at I0 = 0)
vlg lg 0 -9
bld vout 0 i = v(vout)*pow(10, v(lg))
rsh vout 0 {rsh}
bil vout 0 i = {icomp}*(1 - exp(-max(v(vout),0)/0.05))
* probe
vi gp go dc 0 ac {run==1 ? 1 : 0}
ii 0 go dc 0 ac {run==2 ? 1 : 0}
.control
set noaskquit
save v(vout) v(lg) v(go) v(gp) i(vi) i(vsns)
* the limit's onset, as in the vload bench
dc vlg -9 0 0.05
let iload = v(vout)*exp(2.302585093*v(lg))
let v0 = v(vout)[0]
let vth = 0.98*v0
meas dc lg2 when v(vout)=$&vth fall=1
meas dc ion find iload at=lg2
let limit_onset_ma = ion*1000
let icase = 1.25*ion
set icase = "$&icase"
echo "limit_onset_ma = $&limit_onset_ma"
* kc is a shell variable (a vector would live in one plot only and be lost when the next analysis begins)
foreach kc 1 2
  if $kc = 1
    set nm = short
    alterparam rsh = 1
    alterparam icomp = 0
  else
    set nm = comp
    alterparam rsh = 1e12
    alterparam icomp = $icase
  end
  alterparam run = 1
  reset
  op
  let vo = v(vout)
  let vg = v(gp)
  let isn = i(vsns)*1e6
  echo "case $nm: VOUT $&vo V, gate $&vg V, sense current $&isn uA"
  if $kc = 1
    let vo = vo*1000
    set vout_short = "$&vo"
    set gate_short = "$&vg"
    set isense_short = "$&isn"
  else
    set vout_comp = "$&vo"
    set gate_comp = "$&vg"
    set isense_comp = "$&isn"
  end
  ac dec 40 10 1g
  let tv = -v(go)/v(gp)
  set p1 = $curplot
  alterparam run = 2
  reset
  ac dec 40 10 1g
  let ti = -(1 + i(vi))/i(vi)
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let t0db = tdb[0]
  echo "case $nm: loop gain at 10 Hz $&t0db dB"
* a failed meas keeps an old value: each is set to -1 in this plot first, and -1 left means no crossing
  let f1 = -1
  let fl = -1
  meas ac f1 when tdb=0 fall=1
  meas ac fl when tdb=0 cross=last
  let ok = (f1 gt 0)*(fl gt 0)
  let pm = 0
  let fm = 0
  if ok = 1
    meas ac ph1 find tph at=f1
    meas ac phl find tph at=fl
* cph is continuous and may run past -360 deg: each phase is wrapped into (-360, 0] first, whatever its turns,
* so a loop that crosses with positive phase reads a negative margin
    let pn1 = ph1 - 360*ceil(ph1/360)
    let pnl = phl - 360*ceil(phl/360)
    let pm1 = 180 + pn1
    let pml = 180 + pnl
    let pm = (pm1 lt pml)*pm1 + (pm1 ge pml)*pml
    let fm = fl/1e6
    let f1m = f1/1e6
    echo "case $nm: first crossing $&f1m MHz pm $&pm1 deg, last crossing $&fm MHz pm $&pml deg"
  else
    echo "case $nm: the loop gain lacks a 0 dB crossing (first $&f1 Hz, last $&fl Hz): margin printed as 0"
  end
  let gmv = vecmax(tdb*(tph le -180) - 400*(tph gt -180))
  let gm_db = -gmv
  if $kc = 1
    set pm_short = "$&pm"
    set ugf_short = "$&fm"
    set gm_short = "$&gm_db"
  else
    set pm_comp = "$&pm"
    set ugf_comp = "$&fm"
    set gm_comp = "$&gm_db"
  end
end
let pa = $pm_short
let pb = $pm_comp
let pm_limit_deg = (pa lt pb)*pa + (pa ge pb)*pb
echo "pm_limit_short_deg = $pm_short"
echo "pm_limit_comp_deg = $pm_comp"
echo "pm_limit_deg = $&pm_limit_deg"
echo "ugf_limit_short_mhz = $ugf_short"
echo "ugf_limit_comp_mhz = $ugf_comp"
echo "gm_limit_short_db = $gm_short"
echo "gm_limit_comp_db = $gm_comp"
echo "vout_comp_v = $vout_comp"
echo "vout_short_mv = $vout_short"
echo "gate_short_v = $gate_short"
echo "gate_comp_v = $gate_comp"
echo "isense_short_ua = $isense_short"
echo "isense_comp_ua = $isense_comp"
.endc
.end
