"""Draws the trim code that the SAR finds against the trim that the target asks for (trim codes against VTARGET).

Usage, from the project's root:
    python3 docs/plots/plot_trim.py [OUT] [-o PNG]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec). Data: sar/CORNER/tb_sar.log (the folder of
the sar bench, which runs at no corner), written by the self-checking SAR bench around the model (logic/tb_sar.sv):
its "ref" lines give, for each injected offset, the model's VOUT at the expected code, and its "case" lines the
result the SAR found. The target is fixed at 1.2 V and the offset moves VOUT, so the trim that VTARGET asks of
the part is VTARGET / VOUT(code 16) - 1, with VOUT(code 16) = VOUT(c) / (1 + (c - 16) x 0.25 %) from the
trim law. The staircase is the trim law's ideal code, floor(16 + that trim / 0.25 %), held to 0..31.
Writes docs/img/trim.png by default.
"""
import argparse
import glob
import math
import os
import re

import plotlib as pl

SCRIPT = __file__
VTARGET = 1.2
STEP = 0.0025


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=pl.DEFAULT_OUT)
    ap.add_argument("-o", "--png", default=os.path.join("docs", "img", "trim.png"))
    a = ap.parse_args()
    spec = pl.spec_folder(SCRIPT, a.out)
    logs = sorted(glob.glob(os.path.join(spec, "sar", "*", "tb_sar.log")))
    if not logs:
        pl.fail(SCRIPT, f"no sar/*/tb_sar.log under {spec} (run the sar bench first)")
    pl.need_file(SCRIPT, logs[0])
    text = open(logs[0]).read()
    v16 = {}
    for m in re.finditer(r"^ref vos\s+(\S+) mV, 2\.50 mA: expected (\d+) \(accepted \d+\.\.\d+\), VOUT (\S+) V there",
                         text, re.M):
        vos, c, v = float(m.group(1)), int(m.group(2)), float(m.group(3))
        v16[vos] = v / (1.0 + (c - 16) * STEP)
    found = []
    for m in re.finditer(r"^case \d+ \(search, vos\s+(\S+) mV, 2\.50 mA\): result (\d+),", text, re.M):
        vos, r = float(m.group(1)), int(m.group(2))
        if vos in v16:
            found.append(((VTARGET / v16[vos] - 1.0) * 100.0, r))
    if len(found) < 8:
        pl.fail(SCRIPT, f"{len(found)} search cases with a reference read from {logs[0]}")
    fig, (ax,) = pl.new_figure(rows=1)
    xs = [x for x, _ in found]
    lo, hi = min(xs) - 0.3, max(xs) + 0.3
    n = 400
    gx = [lo + (hi - lo) * k / n for k in range(n + 1)]
    gy = [min(31, max(0, math.floor(16 + x / (STEP * 100.0)))) for x in gx]
    ax.step(gx, gy, where="post", color="0.6", lw=1, label="trim law, ideal code")
    ax.plot(xs, [r for _, r in found], "o", color=pl.CORNER_COLOUR["tt"], ms=4,
            label=f"SAR result, {len(found)} searches at 2.5 mA (model)")
    ax.set_xlabel("trim asked by VTARGET: VTARGET / VOUT(code 16) - 1 (%)")
    ax.set_ylabel("code")
    ax.set_ylim(-1, 32)
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, loc="upper left")
    pl.save(SCRIPT, fig, a.png,
            "trim code found against the trim that VTARGET asks (1.2 V target, offsets past both ends)\n"
            "beyond the span (-4 % to +3.75 %) the search lands on code 0 or 31",
            pl.shown(os.path.dirname(logs[0])))


if __name__ == "__main__":
    main()
