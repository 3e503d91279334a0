tobulkldo loopgate: loop gain broken at the pass gate, Tian's method, from no load to 5 mA
* One probe between main_amp's output (GO) and the pass gate (GP). Every loop through the gate passes it: the
* main loop through the divider and CC's local loop (VOUT, CC, folded node, gate, pass device), which the probe
* at the divider cannot see (design review of the first whole circuit, D6). The well path does not pass the
* gate and stays closed, as in use.
* Vi: series voltage injection; Ii: shunt current injection into GO. T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(GO)/v(GP) and Ti = -(1 + i(Vi))/i(Vi), as in the divider's loop bench.
* The loop gain can cross 0 dB more than once (the main loop's crossover and the local loop's): the margin
* is read at the first and the last crossing and the smaller is printed.
* Loads: 0, 50 uA, 0.2, 0.5, 1, 2 and 5 mA: the local loop's crossover moves with the pass device's gm, and
* its margin is least at the middle loads that a load step sweeps through.
*   pm_gate_0_deg, pm_gate_5m_deg: the smaller margin at no load and at 5 mA (project rows, >= 45 deg).
*   pm_gate_min_deg: the least margin over all seven loads (project row pm_gate_min, >= 45 deg).
*   ugf_gate_*_mhz: the last crossing's frequency; gm_gate_*_db: gain margin (400 if the phase never
*   reaches -180 deg).
.param iload=0 run=1
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fb fb fb go gp sns sns ldo_core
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
il vout 0 {iload}
* probe
vi gp go dc 0 ac {run==1 ? 1 : 0}
ii 0 go dc 0 ac {run==2 ? 1 : 0}
.control
set noaskquit
let kl = 0
let pmin = 400
foreach il 0 50e-6 2e-4 5e-4 1e-3 2e-3 5e-3
  alterparam iload = $il
  alterparam run = 1
  reset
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
  meas ac f1 when tdb=0 fall=1
  meas ac fl when tdb=0 cross=last
  meas ac ph1 find tph at=f1
  meas ac phl find tph at=fl
  let pn1 = ph1 - 360*ceil(ph1/360)
  let pnl = phl - 360*ceil(phl/360)
  let pm1 = 180 + pn1
  let pml = 180 + pnl
  let pm = (pm1 lt pml)*pm1 + (pm1 ge pml)*pml
  let gmv = vecmax(tdb*(tph le -180) - 400*(tph gt -180))
  let gm_db = -gmv
  let fm = fl/1e6
  let f1m = f1/1e6
  echo "load $il: first crossing $&f1m MHz pm $&pm1 deg, last crossing $&fm MHz pm $&pml deg, gm $&gm_db dB"
  let pmin = (pm lt pmin)*pm + (pm ge pmin)*pmin
  if kl = 0
    echo "pm_gate_0_deg = $&pm"
    echo "ugf_gate_0_mhz = $&fm"
    echo "gm_gate_0_db = $&gm_db"
  end
  if kl = 6
    echo "pm_gate_5m_deg = $&pm"
    echo "ugf_gate_5m_mhz = $&fm"
    echo "gm_gate_5m_db = $&gm_db"
  end
  let kl = kl + 1
end
echo "pm_gate_min_deg = $&pmin"
.endc
.end
