"""The model bench: block runs at the corner -> parameters -> the SystemVerilog model -> compared with the
transistors (the architecture, Benches and Logic and model; the design review of the plan, R10; the second
review of the plan, case 1).

A command bench of signoff: it starts in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_CORNER, _VDD, _TEMP set, and works in SIGNOFF_DIR. Each deck it runs is one of benches/model_*.sp
behind the corner's header and the cells' netlist (the drawn blocks extracted):
  model_pass.sp  pass_array's DC current, VSG from 0 to VIN - 0.2 V, VSW 0 to 0.3 V, VSD 0.25 to 0.6 V
                 -> the pass current I(VSG, VSD, VSW) (IS, VT, N, ALPHA, KB, LAMBDA, THETA)
  model_div.sp   fb_divider at every code, load_cap's capacitance -> BETA16, TRIM_STEP, R_DIV, C_LOAD
  model_fb.sp    the blocks as ldo_core wires them with VOUT on a source -> the FB pole F_FB, the well's park
                 point, its bound VSW_MAX, bulk_amp's gain, high-pass and pole (K_STEER, G_PRE, F_HP, F_W)
  model_amp.sp   main_amp on the pass gate, at the gates of 50 uA and of 5 mA (from the pass fit) -> main_amp's
                 DC transfer (E18_k, EV_k), its gain-bandwidth to the gate and second pole (W_I, F_P2), the path
                 through CC (A_CC, F_CC), CC's load on VOUT (C_PIN), the minimum load (I_MIN), the slew
  model_step.sp  the transistors' settled VOUT at 0 and 5 mA, VIN 1.8 and 1.6 V, and the step of
                 benches/step.sp (50 uA to 5 mA, 1 us edge) with bulk_amp on and off
Then it writes a testbench around model/ldo_model.sv with every fitted parameter, runs it in Icarus (settled
points and the same step, bulk_en high and low; the settled points once more with the model's own defaults) and
prints, as "name = number" on stdout (only figures):
  undershoot_err_pct        |model - transistor| / transistor undershoot, bulk_amp on (locked row model_undershoot)
  undershoot_off_err_pct    the same with BULK_EN low
  undershoot_model_mv, undershoot_tr_mv, undershoot_model_off_mv, undershoot_tr_off_mv
  settled_err_pct           largest |model - transistor| / 1.2 V of settled VOUT over the four DC points
  settled_default_err_pct   the same for the model as it ships, no parameter overridden (its defaults)
  trim_step_pct             the model's trim step TRIM_STEP, fitted to fb_divider's 32 taps (in %)
  set_point_v               the model's VOUT at code 16 with main_amp's input at its transfer's centre (U0)
  the fitted parameters (p_NAME), for the datasheet
and writes model_step.csv (time_us,vout_model_on,vout_tr_on,vout_model_off,vout_tr_off; 1 to 10 us, 10 ns) and
model_params.txt in SIGNOFF_DIR. Logs of every simulation are in SIGNOFF_DIR. Any failed simulation, missing
file or unparsed value exits non-zero, so the run reports no figure. Pure Python (no packages beyond the
standard library), ngspice and Icarus (iverilog, vvp).
"""
import cmath
import glob
import math
import os
import re
import subprocess
import sys
import time

T_START = time.time()
ROOT = os.getcwd()
D = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
UT = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19
VREF = 0.6
TWO_PI = 2.0 * math.pi
LOG = open(os.path.join(D, "model_bench.log"), "w")


def fail(msg):
    LOG.write("FAIL: " + msg + "\n")
    LOG.close()
    sys.exit("model bench: " + msg)


def note(msg):
    LOG.write(msg + "\n")
    LOG.flush()


# ---------------------------------------------------------------- simulations
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_deck(name, params=None, core=False):
    """Write SIGNOFF_DIR/NAME.sp (header, netlist, the project's wiring level if asked, the deck's body with
    its .param values replaced) and run it; return the log's text."""
    src = open(os.path.join(ROOT, "benches", name + ".sp")).read().splitlines()
    body = []
    for line in src[1:]:
        if params and line.startswith(".param "):
            for k, v in params.items():
                line = re.sub(r"\b%s=\S+" % k, "%s=%s" % (k, v), line)
        body.append(line)
    lines = [src[0], ".include " + HEADER, ".include " + NETLIST]
    if core:
        lines.append(".include " + os.path.join(ROOT, "analog", "ldo_core.spice"))
    deck = os.path.join(D, name + ".sp")
    open(deck, "w").write("\n".join(lines + body) + "\n")
    logf = os.path.join(D, name + ".log")
    t0 = time.time()
    with open(logf, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=D, stdout=lf, stderr=subprocess.STDOUT)
    text = open(logf).read()
    note("%s: ngspice exit %d, %.1f s" % (name, rc, time.time() - t0))
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(Error|ERROR|doAnalyses|.*simulation\(s\) aborted|.*Timestep too small)", l)]
    if rc != 0 or bad:
        fail("%s failed (exit %d): %s" % (name, rc, "; ".join(bad[:3])))
    return text


def read_dat(fname, ncol):
    path = os.path.join(D, fname)
    if not os.path.exists(path):
        fail("missing " + fname)
    rows = []
    for l in open(path):
        if l.strip():
            v = [float(x) for x in l.split()]
            if len(v) < ncol:
                fail("short row in " + fname)
            rows.append(v)
    if not rows:
        fail("empty " + fname)
    return rows


def grab(text, pattern, n):
    m = re.findall(r"^%s((?:\s+\S+){%d})\s*$" % (pattern, n), text, re.M)
    if not m:
        fail("no line '%s' in a log" % pattern)
    return [[float(x) for x in row.split()] for row in m]


# ---------------------------------------------------------------- small numerics (no packages)
def solve(a, b):
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for c in range(n):
        piv = max(range(c, n), key=lambda r: abs(m[r][c]))
        m[c], m[piv] = m[piv], m[c]
        if abs(m[c][c]) < 1e-300:
            raise ValueError("singular")
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                for k in range(c, n + 1):
                    m[r][k] -= f * m[c][k]
    return [m[i][n] / m[i][i] for i in range(n)]


def levmar(res, p0, iters=300):
    """Levenberg-Marquardt on a residual function res(p) -> list; numerical Jacobian."""
    p = list(p0)
    lam = 1e-3
    r = res(p)
    s = sum(x * x for x in r)
    for _ in range(iters):
        jac = []
        for k in range(len(p)):
            dp = list(p)
            h = 1e-6 * max(abs(p[k]), 1e-3)
            dp[k] += h
            jac.append([(a - b) / h for a, b in zip(res(dp), r)])
        a = [[sum(x * y for x, y in zip(jac[i], jac[j])) for j in range(len(p))] for i in range(len(p))]
        g = [sum(x * y for x, y in zip(jac[i], r)) for i in range(len(p))]
        done = False
        while True:
            ad = [row[:] for row in a]
            for i in range(len(p)):
                ad[i][i] *= 1.0 + lam
            try:
                step = solve(ad, [-x for x in g])
                pn = [x + y for x, y in zip(p, step)]
                rn = res(pn)
                sn = sum(x * x for x in rn)
            except (ValueError, OverflowError):
                sn = float("inf")
            if sn < s:
                done = (s - sn) < 1e-12 * s
                p, r, s = pn, rn, sn
                lam = max(lam / 10.0, 1e-12)
                break
            lam *= 10.0
            if lam > 1e12:
                return p, s
        if done:
            break
    return p, s


def polyfit(xs, ys, deg):
    a = [[sum(x ** (i + j) for x in xs) for j in range(deg + 1)] for i in range(deg + 1)]
    b = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(deg + 1)]
    return solve(a, b)


def polyval(c, x):
    return sum(ck * x ** k for k, ck in enumerate(c))


def logspace(a, b, n):
    return [a * (b / a) ** (i / (n - 1.0)) for i in range(n)]


def median(v):
    v = sorted(v)
    return v[len(v) // 2] if len(v) % 2 else 0.5 * (v[len(v) // 2 - 1] + v[len(v) // 2])


# ---------------------------------------------------------------- the pass device's equation (as in the model)
def ekv_f(x, alpha):
    l = x if x > 40.0 else math.log1p(math.exp(x))
    return l ** alpha


def i_pass(p, vsg, vsd, vsw):
    IS, VT, N, ALPHA, KB, LAMBDA, THETA = p
    vte = VT - KB * vsw
    xf = (vsg - vte) / (2.0 * N * UT)
    xr = xf - vsd / (2.0 * UT)
    ov = max(vsg - vte, 0.0)
    return IS * (ekv_f(xf, ALPHA) - ekv_f(xr, ALPHA)) * (1.0 + LAMBDA * vsd) / (1.0 + THETA * ov)


def vsg_for(p, i, vsd, vsw):
    lo, hi = 0.0, VDD + 0.5
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if i_pass(p, mid, vsd, vsw) < i:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


P = {}        # fitted parameters, the model's names
SRC = {}      # which run each one comes from

# ---------------------------------------------------------------- 1. pass_array DC
run_deck("model_pass", {"vinv": "%g" % VDD})
data = []
for f in sorted(glob.glob(os.path.join(D, "pass_*.dat"))):
    vsw_mv, vsd_mv = os.path.basename(f)[5:-4].split("_")
    vsw, vsd = float(vsw_mv) / 1000.0, float(vsd_mv) / 1000.0
    if vsw > 0.25:
        continue          # past the clamp's bound (about 0.2 V): kept in the files, not in the fit
    for vg, i in read_dat(os.path.basename(f), 2):
        if 15e-6 < i < 12e-3:       # the step's range (50 uA to 5 mA) with margin both ways
            data.append((VDD - vg, vsd, vsw, i))
if len(data) < 300:
    fail("too few pass_array points (%d)" % len(data))


def pass_res(p):
    return [math.log(max(i_pass(p, a, b, c), 1e-18) / i) for a, b, c, i in data]


pp, ss = levmar(pass_res, [5e-4, 0.9, 1.6, 1.4, 0.28, 1.0, 0.0])
pass_rms = math.sqrt(ss / len(data)) * 100.0
pass_max = max(abs(x) for x in pass_res(pp)) * 100.0
for k, v in zip(("IS", "VT", "N", "ALPHA", "KB", "LAMBDA", "THETA"), pp):
    P[k] = v
    SRC[k] = "model_pass"
note("pass fit %s, rms %.2f%%, max %.2f%% over %d points" % (pp, pass_rms, pass_max, len(data)))

# ---------------------------------------------------------------- 2. fb_divider and load_cap
txt = run_deck("model_div", {"vinv": "%g" % VDD})
div = {int(r[0]): (r[1], r[2]) for r in grab(txt, "div", 3)}
if sorted(div) != list(range(32)):
    fail("divider codes missing")
frac = {c: div[c][0] / 1.2 for c in div}
P["BETA16"] = frac[16]
# 1/beta linear in the code: frac16 / frac(c) = 1 + (c - 16) TRIM_STEP (least squares through code 16)
num = sum((c - 16) * (frac[16] / frac[c] - 1.0) for c in div)
den = sum((c - 16) ** 2 for c in div)
P["TRIM_STEP"] = num / den
trim_law_err = max(abs(frac[16] / (1.0 + (c - 16) * P["TRIM_STEP"]) / frac[c] - 1.0) for c in div) * 100.0
P["R_DIV"] = 1.2 / div[16][1]
c_load = grab(txt, "cload_pf", 1)[0][0] * 1e-12
for k in ("BETA16", "TRIM_STEP", "R_DIV"):
    SRC[k] = "model_div"
note("divider: beta16 %.6f step %.5f%% (law within %.3f%%), R %.0f, C_load %.4g" %
     (P["BETA16"], P["TRIM_STEP"] * 100, trim_law_err, P["R_DIV"], c_load))

# ---------------------------------------------------------------- 3. the FB node and the well path
txt = run_deck("model_fb", {"vinv": "%g" % VDD})
fwd_park, fb_op, gate_op = grab(txt, "fb_op", 3)[0]
ac = read_dat("fb_ac.dat", 5)
# FB over VOUT: beta / (1 + s / w_fb): w_fb = w / tan(-phase), median over 0.3 to 5 MHz
wfb = []
for f, fr, fi, wr, wi in ac:
    h = complex(fr, fi)
    if 3e5 <= f <= 5e6 and h.imag < 0:
        wfb.append(f / math.tan(-cmath.phase(h)))
P["F_FB"] = median(wfb)
SRC["F_FB"] = "model_fb"
# the well path from FB: VSW / (-FB) = G s / (s + w_hp) / (1 + s / w_w); grid over the two corners, G by least
# squares, 1 kHz to 30 MHz
pts = [(f, complex(wr, wi) / complex(fr, fi)) for f, fr, fi, wr, wi in ac if f <= 3e7]
best = None
for fhp in logspace(2e3, 5e5, 60):
    for fw in logspace(1e6, 1e8, 60):
        m = [(1j * f / fhp) / (1 + 1j * f / fhp) / (1 + 1j * f / fw) for f, _ in pts]
        g = sum((mm.conjugate() * h).real for mm, (_, h) in zip(m, pts)) / sum(abs(mm) ** 2 for mm in m)
        err = sum(abs(g * mm - h) ** 2 for mm, (_, h) in zip(m, pts))
        if best is None or err < best[0]:
            best = (err, g, fhp, fw)
_, g_well, P["F_HP"], P["F_W"] = best
bound = read_dat("fb_bound.dat", 2)
P["VSW_MAX"] = max(v for t, v in bound if 0.5e-6 < t < 0.8e-6)
P["K_STEER"] = P["VSW_MAX"] / fwd_park - 1.0
# small-signal gain of VSW_MAX / (1 + K exp(-G x)) at x = 0: VSW_MAX K G / (1 + K)^2
P["G_PRE"] = g_well * (1.0 + P["K_STEER"]) ** 2 / (P["K_STEER"] * P["VSW_MAX"])
for k in ("F_HP", "F_W", "VSW_MAX", "K_STEER", "G_PRE"):
    SRC[k] = "model_fb"
note("fb: park %.4f V, F_FB %.3g, well gain %.3f, F_HP %.3g, F_W %.3g, bound %.4f, gate %.3f" %
     (fwd_park, P["F_FB"], g_well, P["F_HP"], P["F_W"], P["VSW_MAX"], gate_op))

# ---------------------------------------------------------------- 4. main_amp on the pass gate
i_min_guess = 20e-6
vsd_nom = VDD - 1.2
vg50 = VDD - vsg_for(pp, 50e-6 + 1.2 / P["R_DIV"] + i_min_guess, vsd_nom, fwd_park)
vg5m = VDD - vsg_for(pp, 5e-3 + 1.2 / P["R_DIV"] + i_min_guess, vsd_nom, fwd_park)
txt = run_deck("model_amp", {"vinv": "%g" % VDD, "vg50u": "%.4f" % vg50, "vg5m": "%.4f" % vg5m})
ops = {}
for row in re.findall(r"^amp_op (\S+) (\S+) (\S+) (\S+)\s*$", txt, re.M):
    ops[row[0]] = [float(x) for x in row[1:]]
if set(ops) != {"50u", "5m"}:
    fail("main_amp operating points missing")
P["I_MIN"] = ops["5m"][2]
SRC["I_MIN"] = "model_amp"
# DC transfer: e_eq(u) = FB - VREF that holds VSG = u, a quartic about U0, at VIN = VDD, and its line term from
# VIN = VDD - 0.2 V
P["U0"] = 1.0
SRC["U0"] = "fixed"
u_lo = VDD - vg50 - 0.25
u_hi = VDD - vg5m + 0.3


def dc_curve(fname, vin):
    pts = [(vin - vg - P["U0"], fb - VREF) for vg, fb in read_dat(fname, 2)]
    return [(u, e) for u, e in pts if u_lo - P["U0"] <= u <= u_hi - P["U0"]]


c18 = dc_curve("amp_dc_1800.dat", 1.8)
c16 = dc_curve("amp_dc_1600.dat", 1.6)
if len(c18) < 10 or len(c16) < 10:
    fail("main_amp DC transfer: too few points in the gate's range")
e18 = polyfit([u for u, _ in c18], [e for _, e in c18], 4)
e16 = polyfit([u for u, _ in c16], [e for _, e in c16], 4)
ev = [(a - b) / 0.2 for a, b in zip(e18, e16)]
dc_fit_uv = max(max(abs(polyval(e18, u) - e) for u, e in c18), max(abs(polyval(e16, u) - e) for u, e in c16)) * 1e6
for k in range(5):
    P["E%d" % k] = e18[k]
    P["EV%d" % k] = ev[k]
    SRC["E%d" % k] = SRC["EV%d" % k] = "model_amp"
note("main_amp DC transfer: e18 %s ev %s, fit within %.1f uV" % (e18, ev, dc_fit_uv))


def fit_amp(tag):
    fbr = read_dat("amp_ac_fb_%s.dat" % tag, 5)
    vor = read_dat("amp_ac_vo_%s.dat" % tag, 5)
    # from FB: H = W / (s + p) / (1 + s / w2); grid over w2, (W, p) by linear least squares on
    # H (1 + s/w2) (s + p) = W, 10 kHz to 20 MHz
    hp = [(f, complex(a, b)) for f, a, b, _, _ in fbr if 1e4 <= f <= 2e7]
    best = None
    for f2 in logspace(1e6, 2e8, 120):
        rows, rhs = [], []
        for f, h in hp:
            s = 1j * TWO_PI * f
            g = h * (1 + s / (TWO_PI * f2))
            # p g - W = -s g  -> real and imaginary rows, unknowns (p, W), relative weight 1/|s g|
            wgt = 1.0 / abs(s * g)
            rows += [[g.real * wgt, -wgt], [g.imag * wgt, 0.0]]
            rhs += [(-s * g).real * wgt, (-s * g).imag * wgt]
        a = [[sum(r[i] * r[j] for r in rows) for j in range(2)] for i in range(2)]
        b = [sum(r[i] * y for r, y in zip(rows, rhs)) for i in range(2)]
        p_, w_ = solve(a, b)
        err = sum(abs(w_ / (1j * TWO_PI * f + p_) / (1 + 1j * f / f2) - h) ** 2 / abs(h) ** 2 for f, h in hp)
        if best is None or err < best[0]:
            best = (err, w_, p_, f2)
    _, w_i, p_g, f_p2 = best
    # from VOUT: H = A_CC s / (s + p) / (1 + s / w_cc), p from above: the path through CC behind the folded
    # node's pole; grid over w_cc, A_CC by least squares (relative), 30 kHz to 30 MHz (the step's undershoot forms
    # in about 35 ns; above 30 MHz the capacitive plateau of about 0.5 V/V is left out: design notes)
    hv = [(f, complex(a, b)) for f, a, b, _, _ in vor if 3e4 <= f <= 3e7]
    best = None
    for fc in logspace(1e6, 3e8, 150):
        m = [(1j * TWO_PI * f) / (1j * TWO_PI * f + p_g) / (1 + 1j * f / fc) for f, _ in hv]
        a_ = sum((mm.conjugate() * h).real / abs(h) ** 2 for mm, (_, h) in zip(m, hv)) / \
            sum(abs(mm) ** 2 / abs(h) ** 2 for mm, (_, h) in zip(m, hv))
        err = sum(abs(a_ * mm - h) ** 2 / abs(h) ** 2 for mm, (_, h) in zip(m, hv))
        if best is None or err < best[0]:
            best = (err, a_, fc)
    _, a_cc, f_cc = best
    # the gate's motion into VOUT: Im(I_VOUT / V_GATE) / w at 10 kHz (the pass device's gate-drain capacitance);
    # its real part is the pass device's gm
    r10k = min(fbr, key=lambda r: abs(r[0] - 1e4))
    y = complex(r10k[3], r10k[4]) / complex(r10k[1], r10k[2])
    c_gd = y.imag / (TWO_PI * r10k[0])
    gm = -y.real
    # CC's load on VOUT: the capacitance into main_amp's VOUT pin at 1 MHz
    c_pin = min(vor, key=lambda r: abs(r[0] - 1e6))
    c_pin = c_pin[4] / (TWO_PI * c_pin[0])
    return w_i, p_g, f_p2, a_cc, f_cc, c_pin, c_gd, gm


gm_errs = []
c_gds = []
for tag, key in (("50u", "50U"), ("5m", "5M")):
    w_i, p_g, f_p2, a_cc, f_cc, c_pin, c_gd, gm = fit_amp(tag)
    # the pass fit's gm at this gate against the AC run's (same VSD and well at VIN)
    u_op = VDD - ops[tag][0]
    gm_fit = (i_pass(pp, u_op + 1e-4, vsd_nom, 0.0) - i_pass(pp, u_op - 1e-4, vsd_nom, 0.0)) / 2e-4
    gm_errs.append((gm_fit / gm - 1.0) * 100.0)
    c_gds.append(c_gd)
    P["W_I_" + key] = w_i
    P["F_P2_" + key] = f_p2
    P["A_CC_" + key] = a_cc
    P["F_CC_" + key] = f_cc
    P["U_" + key] = VDD - ops[tag][0]
    P["C_PIN_" + key] = c_pin
    for k in ("W_I_", "F_P2_", "A_CC_", "F_CC_", "U_", "C_PIN_"):
        SRC[k + key] = "model_amp"
    note("main_amp at %s: gate %.4f, W_I %.4g rad/s (GBW %.3g Hz), pole %.3g Hz (A0 %.1f), F_P2 %.3g, A_CC %.3f, "
         "F_CC %.3g, C_pin %.3g, C_gd %.3g, gm %.4g (fit %+.2f%%)" %
         (tag, ops[tag][0], w_i, w_i / TWO_PI, p_g / TWO_PI, w_i / p_g, f_p2, a_cc, f_cc, c_pin, c_gd, gm,
          gm_errs[-1]))
P["C_GD"] = 0.5 * (c_gds[0] + c_gds[1])
SRC["C_GD"] = "model_amp"
P["C_OUT"] = c_load + 0.5 * (P["C_PIN_50U"] + P["C_PIN_5M"])
SRC["C_OUT"] = "model_div (load_cap) and model_amp (main_amp's VOUT pin)"
slew = read_dat("amp_slew.dat", 2)
rates = [((b[1] - a[1]) / (b[0] - a[0])) for a, b in zip(slew, slew[1:]) if b[0] > a[0]]
P["SR_UP"] = max(rates)
P["SR_DN"] = -min(rates)
P["VG_HI_DROP"] = VDD - max(v for _, v in slew)
P["VG_LO"] = min(v for _, v in slew)
for k in ("SR_UP", "SR_DN", "VG_HI_DROP", "VG_LO"):
    SRC[k] = "model_amp"
P["UT"] = UT
SRC["UT"] = "kT/q at the corner's temperature"

# ---------------------------------------------------------------- 5. the transistors
txt = run_deck("model_step", {"vinv": "%g" % VDD}, core=True)
tr_settled = {(round(r[0] * 1e3, 3), round(r[1], 3)): r[2] for r in grab(txt, "settled", 5)}
if len(tr_settled) != 4:
    fail("transistor settled points missing")
tr_on = read_dat("step_tr_on.dat", 4)
tr_off = read_dat("step_tr_off.dat", 4)

# ---------------------------------------------------------------- 6. the model in Icarus
ORDER = ["UT", "VREF", "BETA16", "TRIM_STEP", "R_DIV", "I_MIN", "C_OUT", "F_FB",
         "E0", "E1", "E2", "E3", "E4", "EV0", "EV1", "EV2", "EV3", "EV4", "U0",
         "U_50U", "U_5M", "W_I_50U", "W_I_5M", "F_P2_50U", "F_P2_5M", "A_CC_50U", "A_CC_5M", "F_CC_50U", "F_CC_5M", "C_GD",
         "SR_UP", "SR_DN", "VG_LO", "VG_HI_DROP",
         "VSW_MAX", "K_STEER", "G_PRE", "F_HP", "F_W",
         "IS", "VT", "N", "ALPHA", "KB", "LAMBDA", "THETA"]
P["VREF"] = VREF
SRC["VREF"] = "the bench's reference"
with open(os.path.join(D, "model_params.txt"), "w") as pf:
    pf.write("# generated by benches/model.py, corner %s; parameter, value, source run\n" % CORNER)
    for k in ORDER:
        pf.write("%-11s %.10g  %s\n" % (k, P[k], SRC[k]))
overrides = ",\n    ".join(".%s(%.10g)" % (k, P[k]) for k in ORDER)
T_PRE = 40000.0     # ns of start-up and settling before each measurement
# the four settled points (load in mA, VIN in V), each run twice: with the fit (prefix m) and with the model's own
# defaults, no parameter overridden (prefix d, the model as it ships)
SETTLED = [(0, 1.8), (5, 1.8), (5, 1.6), (0, 1.6)]


def settled_inst(prefix):
    return ",\n    ".join("%s_%d (.vin(vin_%d), .iload(il_%d), .en(one), .bulk_en(one), .trim(code), .vos(zero), "
                           ".vout(%s_vo_%d))" % (prefix, i, i, ma, prefix, i) for i, (ma, _) in enumerate(SETTLED))


def settled_show(prefix):
    return "\n".join('    $fdisplay(fd, "%s_settled %d %g %%.9f", %s_vo_%d);' % (prefix, ma, vin, prefix, i)
                     for i, (ma, vin) in enumerate(SETTLED))


tb = """// generated by benches/model.py: the model bench's testbench around model/ldo_model.sv, corner %(corner)s
`timescale 1ns/1ps
module model_tb;
  // the settled points, with the fit (m_*) and with the model's own defaults (d_*), and the step of
  // benches/step.sp, bulk_en high and low
  real %(vins)s, vin_s = %(vdd)g;
  real il_0 = 0.0, il_5 = 5.0e-3, il_s = 50.0e-6, zero = 0.0;
  real %(vos_m)s, %(vos_d)s, vo_on, vo_off;
  logic one = 1'b1, nul = 1'b0;
  logic [4:0] code = 5'd16;
  ldo_model #(
    %(ov)s
  ) %(inst_m)s,
    m_on (.vin(vin_s), .iload(il_s), .en(one), .bulk_en(one), .trim(code), .vos(zero), .vout(vo_on)),
    m_off (.vin(vin_s), .iload(il_s), .en(one), .bulk_en(nul), .trim(code), .vos(zero), .vout(vo_off));
  ldo_model %(inst_d)s;
  real t;
  integer fd;
  initial begin
    fd = $fopen("model_out.txt", "w");
    #(%(tpre)f);
%(show_m)s
%(show_d)s
    // the step: t counts from the settled start as benches/step.sp's time; ramp 2 to 3 us
    t = 0.0;
    while (t < 11000.0) begin
      if (t < 2000.0) il_s = 50.0e-6;
      else if (t < 3000.0) il_s = 50.0e-6 + (5.0e-3 - 50.0e-6) * (t - 2000.0) / 1000.0;
      else il_s = 5.0e-3;
      if ((t - $floor(t / 2.0) * 2.0) < 0.5) $fdisplay(fd, "s %%.3f %%.9f %%.9f", t, vo_on, vo_off);
      #0.5;
      t = t + 0.5;
    end
    $fclose(fd);
    $finish;
  end
endmodule
""" % {"corner": CORNER, "vdd": VDD, "ov": overrides, "tpre": T_PRE,
       "vins": ", ".join("vin_%d = %g" % (i, vin) for i, (_, vin) in enumerate(SETTLED)),
       "vos_m": ", ".join("m_vo_%d" % i for i in range(len(SETTLED))),
       "vos_d": ", ".join("d_vo_%d" % i for i in range(len(SETTLED))),
       "inst_m": settled_inst("m"), "inst_d": settled_inst("d"),
       "show_m": settled_show("m"), "show_d": settled_show("d")}
open(os.path.join(D, "model_tb.sv"), "w").write(tb)
t0 = time.time()
with open(os.path.join(D, "model_iverilog.log"), "w") as lf:
    rc = subprocess.call(["iverilog", "-g2012", "-o", "model_tb.vvp", "model_tb.sv",
                          os.path.join(ROOT, "model", "ldo_model.sv")], cwd=D, stdout=lf, stderr=subprocess.STDOUT)
    if rc != 0:
        fail("iverilog failed (model_iverilog.log)")
    rc = subprocess.call(["vvp", "-n", "model_tb.vvp"], cwd=D, stdout=lf, stderr=subprocess.STDOUT)
    if rc != 0:
        fail("vvp failed (model_iverilog.log)")
note("model in Icarus: %.1f s" % (time.time() - t0))
mo = open(os.path.join(D, "model_out.txt")).read()
m_settled, d_settled = ({(float(a), float(b)): float(v)
                          for a, b, v in re.findall(r"^%s_settled (\S+) (\S+) (\S+)$" % pre, mo, re.M)}
                         for pre in ("m", "d"))
m_step = [[float(x) for x in l.split()[1:]] for l in mo.splitlines() if l.startswith("s ")]
if len(m_settled) != 4 or len(d_settled) != 4 or len(m_step) < 5000:
    fail("model output incomplete")
if any(not math.isfinite(v) for row in m_step for v in row) or \
        any(not math.isfinite(v) for v in list(m_settled.values()) + list(d_settled.values())):
    fail("model output not finite")


# ---------------------------------------------------------------- 7. compare
def interp(rows, col, t):
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    a, b = rows[lo], rows[hi]
    if b[0] == a[0]:
        return a[col]
    return a[col] + (b[col] - a[col]) * (t - a[0]) / (b[0] - a[0])


def undershoot(rows, col, scale):
    """VOUT just before the rising edge (1.95 us) less its least value from 2 to 8 us, mV (benches/step.sp)."""
    pre = interp(rows, col, 1.95e-6 * scale)
    vmin = min(r[col] for r in rows if 2e-6 * scale <= r[0] <= 8e-6 * scale)
    return (pre - vmin) * 1e3


us_tr_on = undershoot(tr_on, 1, 1.0)
us_tr_off = undershoot(tr_off, 1, 1.0)
us_m_on = undershoot(m_step, 1, 1e9)
us_m_off = undershoot(m_step, 2, 1e9)
if us_tr_on <= 0 or us_tr_off <= 0:
    fail("transistor undershoot not positive")
err_on = abs(us_m_on - us_tr_on) / us_tr_on * 100.0
err_off = abs(us_m_off - us_tr_off) / us_tr_off * 100.0


def settled_errs_of(model, who):
    """|model - transistor| / 1.2 V in % at each settled point, keyed by (load in mA, VIN in V); noted in the log."""
    if set(model) != set(tr_settled):
        fail("%s's settled points are not the transistors' (%s, %s)" % (who, sorted(model), sorted(tr_settled)))
    note("settled (mA, VIN): %s / transistors: " % who + ", ".join(
        "%s: %.5f / %.5f" % (k, model[k], tr_settled[k]) for k in sorted(tr_settled)))
    return {k: abs(model[k] - tr_settled[k]) / 1.2 * 100.0 for k in tr_settled}


settled_errs = settled_errs_of(m_settled, "the model")
settled_err = max(settled_errs.values())
default_errs = settled_errs_of(d_settled, "the model as it ships (its defaults)")
with open(os.path.join(D, "model_step.csv"), "w") as cf:
    cf.write("time_us,vout_model_on,vout_tr_on,vout_model_off,vout_tr_off\n")
    for k in range(901):
        t = 1e-6 + k * 10e-9
        cf.write("%.3f,%.6f,%.6f,%.6f,%.6f\n" % (t * 1e6, interp(m_step, 1, t * 1e9), interp(tr_on, 1, t),
                                                 interp(m_step, 2, t * 1e9), interp(tr_off, 1, t)))
note("bench wall time %.1f s" % (time.time() - T_START))
LOG.close()

out = [
    ("undershoot_err_pct", err_on),
    ("undershoot_off_err_pct", err_off),
    ("undershoot_model_mv", us_m_on),
    ("undershoot_tr_mv", us_tr_on),
    ("undershoot_model_off_mv", us_m_off),
    ("undershoot_tr_off_mv", us_tr_off),
    ("settled_err_pct", settled_err),
    ("settled_err_0m_1v8_pct", settled_errs[(0, 1.8)]),
    ("settled_err_5m_1v8_pct", settled_errs[(5, 1.8)]),
    ("settled_err_5m_1v6_pct", settled_errs[(5, 1.6)]),
    ("settled_err_0m_1v6_pct", settled_errs[(0, 1.6)]),
    ("settled_default_err_pct", max(default_errs.values())),
    ("settled_default_err_5m_1v8_pct", default_errs[(5, 1.8)]),
    ("settled_default_err_5m_1v6_pct", default_errs[(5, 1.6)]),
    ("pass_fit_rms_pct", pass_rms),
    ("pass_gm_err_50u_pct", gm_errs[0]),
    ("pass_gm_err_5m_pct", gm_errs[1]),
    ("amp_dc_fit_uv", dc_fit_uv),
    ("trim_law_err_pct", trim_law_err),
    ("trim_step_pct", P["TRIM_STEP"] * 100.0),
    ("set_point_v", (VREF + P["E0"]) / P["BETA16"]),
]
for k in ORDER:
    out.append(("p_" + k.lower(), P[k]))
for k, v in out:
    print("%s = %.6g" % (k, v))
