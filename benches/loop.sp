tobulkldo loop: loop gain broken at the divider tap, Tian's method, at no load, 50 uA and 5 mA
* One probe between the divider's tap (FBD) and the amplifiers' FB inputs breaks the gate path and the
* well path together (architecture, Signal flow). Vi: series voltage injection; Ii: shunt current injection
* into the tap. T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's double injection, as Tian et al. use it),
* with Tv = -v(FBD)/v(FBP) and Ti = -(1 + i(Vi))/i(Vi) for a 1 A injection; checked on a resistive loop
* of known gain.
* mode 0: both paths; mode 1: gate path alone (bulk_amp's input held at its DC point); mode 2: well path
* alone (main_amp's input held).
* loop_0.dat, loop_50u.dat, loop_5m.dat (wrdata, in the run's own folder): mode 0 at each load, frequency (Hz),
* tdb (|T|, dB) and tph (phase of T, deg, unwrapped), the vectors the margins below are read from.
.param iload=0 run=1 mode=0
.include analog/ldo_core.spice
xcore vin 0 vout vref ibias en ben t4 t3 t2 t1 t0 fbd fbm fbb gate gate sns sns ldo_core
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
vi fbp fbd dc 0 ac {run==1 ? 1 : 0}
ii 0 fbd dc 0 ac {run==2 ? 1 : 0}
* path selection: an input is either on the probe or held at the tap's DC value (L closes DC, C holds AC)
lz fbd fz 1e9
cz fz 0 1
rma fbp fbm {mode==2 ? 1e12 : 1e-3}
rmf fz fbm {mode==2 ? 1e-3 : 1e12}
rba fbp fbb {mode==1 ? 1e12 : 1e-3}
rbf fz fbb {mode==1 ? 1e-3 : 1e12}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
* Each case runs the two injections at one load and mode, then prints for it: ugf (Hz), pm (deg; the
* phase at crossover is wrapped into (-360, 0] first, whatever its turns, so a loop that crosses with
* positive phase reads a negative margin), gm_db (least -|T| in dB where the phase is at or past -180 deg; 400 if it never
* gets there), g10k_db (|T| at 10 kHz) and dcg (|T| at 10 Hz).
* pm_min_deg: the least of pm_0_deg, pm_50u_deg and pm_5m_deg (project row pm_span judges it over VIN and
* temperature inside each corner).
let km = 0
let pmmin = 1000
foreach mode 0 1 2
  let kl = 0
  foreach il 0 50e-6 5e-3
    alterparam iload = $il
    alterparam mode = $mode
    alterparam run = 1
    reset
    ac dec 20 10 1g
    let tv = -v(fbd)/v(fbp)
    set p1 = $curplot
    alterparam run = 2
    reset
    ac dec 20 10 1g
    let ti = -(1 + i(vi))/i(vi)
    let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac dcg find tdb at=10
    meas ac g10k find tdb at=10k
    let gmv = vecmax(tdb*(tph le -180) - 400*(tph gt -180))
    let gm_db = -gmv
    if km = 2
      echo "mode $mode load $il: dc_gain_db $&dcg gain_10k_db $&g10k"
    else
      meas ac ugf when tdb=0
      meas ac phx find tph at=ugf
      let phn = phx - 360*ceil(phx/360)
      let pm = 180 + phn
      let fm = ugf/1e6
      echo "mode $mode load $il: ugf_mhz $&fm pm_deg $&pm gm_db $&gm_db dc_gain_db $&dcg gain_10k_db $&g10k"
    end
    if km = 0
      if pm < pmmin
        let pmmin = pm
      end
      if kl = 0
        echo "pm_0_deg = $&pm"
        echo "ugf_0_mhz = $&fm"
        echo "gm_0_db = $&gm_db"
        wrdata loop_0.dat tdb tph
      end
      if kl = 1
        echo "pm_50u_deg = $&pm"
        echo "gm_50u_db = $&gm_db"
        wrdata loop_50u.dat tdb tph
      end
      if kl = 2
        echo "pm_5m_deg = $&pm"
        echo "ugf_5m_mhz = $&fm"
        echo "gm_5m_db = $&gm_db"
        wrdata loop_5m.dat tdb tph
      end
    end
    if km = 1
      if kl = 0
        echo "gate_pm_0_deg = $&pm"
      end
      if kl = 2
        echo "gate_pm_5m_deg = $&pm"
        echo "gate_gain_10k_5m_db = $&g10k"
      end
    end
    if km = 2
      if kl = 0
        let kw = 10^(dcg/20)
        echo "well_k_0 = $&kw"
      end
    end
    let kl = kl + 1
  end
  let km = km + 1
end
echo "pm_min_deg = $&pmmin"
.endc
.end
