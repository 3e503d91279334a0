"""Trim held over temperature: the post step of the trim bench (design review of the first whole circuit, D3).

A part is trimmed once, at 27 C, and then runs from 0 to 85 C. After each run of benches/trim.sp this reads
the code that the SAR left (run.log: code = N) and reruns the same deck ($SIGNOFF_DIR/run.sp, the same
mismatch draw: the same seed and the same devices in the same order) with the SAR's XSPICE lines (its
bridges, its co-simulation, the store's five flip-flops and their four models) replaced by that code on
fixed sources, the compliant load line by a fixed current source of the load parameter, and operating points at 27, 0 and 85 C
(the temperature set after each reset, which would restore the header's).
Prints:
  drift_err_pct   the largest |VOUT - 1.2 V| / 1.2 V at 0 and 85 C over 2.5 mA, 5 mA and no load (project
                  row trim_drift at tt, where the part is trimmed: at most 2%)
  hold_check_mv   VOUT held at 27 C and 2.5 mA minus the trim run's VOUT there, a check that the held deck is
                  the trimmed part (a few tenths of a mV: the trim run reads it on its transient)
A failed ngspice run, a missing code or an unparsed value exits non-zero, so the run reports no figure.
"""
import os
import re
import subprocess
import sys

d = os.environ["SIGNOFF_DIR"]
log = open(os.path.join(d, "run.log")).read()
code_m = re.search(r"^code = ([-0-9.e+]+)", log, re.M)
v25_m = re.search(r"^vout_2m5 = ([-0-9.e+]+)", log, re.M)
if not code_m or not v25_m:
    sys.exit("trim_drift: the trim run printed no code or no vout_2m5")
code = int(round(float(code_m.group(1))))
if not 0 <= code <= 31:
    sys.exit(f"trim_drift: code {code} out of range")
v25 = float(v25_m.group(1))

deck = open(os.path.join(d, "run.sp")).read().splitlines()
out = []
dropped = 0
for line in deck:
    low = line.strip().lower()
    if low.startswith(("ain ", "asar ", "aout ", "ast4 ", "ast3 ", "ast2 ", "ast1 ", "ast0 ",
                       ".model madc", ".model msar", ".model mdac", ".model mdff")):
        dropped += 1
        continue
    if low.startswith("bil vout 0 "):
        out.append("il vout 0 {iload}")
        continue
    if low.startswith(".control"):
        break
    out.append(line)
if dropped != 12:
    sys.exit(f"trim_drift: expected the SAR's 12 XSPICE lines in run.sp, found {dropped}")
if not any(l.startswith("il vout 0 ") for l in out):
    sys.exit("trim_drift: no load line (bil vout 0 ...) in run.sp")
bits = [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]
out.insert(1, ".param iload=0")
for name, b in zip(("t4", "t3", "t2", "t1", "t0"), bits):
    out.append(f"vh{name} {name} 0 {{{b}*vdd}}")
out.append("vhdone done 0 0")
out.append("vhstrobe strobe 0 0")
out.append(""".control
set noaskquit
foreach tc 27 0 85
  foreach il 2.5e-3 5e-3 0
    alterparam iload = $il
    reset
    option temp=$tc
    op
    let vo = v(vout)
    echo "hold $tc $il $&vo"
  end
end
.endc
.end""")
hold = os.path.join(d, "hold.sp")
open(hold, "w").write("\n".join(out) + "\n")
r = subprocess.run(["ngspice", "-b", hold], cwd=d, capture_output=True, text=True, timeout=600)
open(os.path.join(d, "hold.log"), "w").write(r.stdout + r.stderr)
if r.returncode != 0:
    sys.exit(f"trim_drift: ngspice failed on hold.sp (exit {r.returncode}), see hold.log")
vals = {}
for m in re.finditer(r"^hold (\S+) (\S+) ([-0-9.e+]+)\s*$", r.stdout, re.M):
    vals[(float(m.group(1)), float(m.group(2)))] = float(m.group(3))
if len(vals) != 9:
    sys.exit(f"trim_drift: {len(vals)} of 9 operating points read, see hold.log")
worst = {t: max(abs(vals[(t, i)] - 1.2) / 1.2 * 100 for i in (2.5e-3, 5e-3, 0.0)) for t in (0.0, 85.0)}
print(f"held_code = {code}")
print(f"drift_err_pct = {max(worst.values()):.5g}")
print(f"hold_check_mv = {(vals[(27.0, 2.5e-3)] - v25) * 1000:.5g}")
for t in (0.0, 85.0):
    print(f"drift_err_{int(t)}c_pct = {worst[t]:.5g}")
