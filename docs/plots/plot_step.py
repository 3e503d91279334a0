"""Draws the load step, 50 uA to 5 mA, with bulk_amp on and off: VOUT and the well's forward bias.

Usage, from the project's root:
    python3 docs/plots/plot_step.py [OUT] [-o PNG] [--bench step|fast]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec). --bench step (default) reads the
step bench's runs (1 us edges) and writes docs/img/step.png; --bench fast reads the fast bench's runs
(100 ns edges) and writes docs/img/fast.png. Data: BENCH/CORNER/BENCH_on.dat and BENCH_off.dat, written by
the bench with wrdata (time, v(vout), fwd = VIN - WELL), and the undershoots the same run printed in its
run.log. tt must be there; ss_cold and ff_hot are drawn when their run folders are, and the caption names
the corners drawn.
"""
import argparse
import os

import plotlib as pl

SCRIPT = __file__
CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCH = {
    # bench: (title, time window in us, undershoot figures on and off, legend's place)
    "step": ("Load step 50 uA to 5 mA, 1 us edges (up 2-3 us, down 12-13 us)", (1.0, 16.0),
             ("undershoot_mv", "undershoot_bulk_off_mv"), "upper center"),
    "fast": ("Load step 50 uA to 5 mA, 100 ns edge (2.0-2.1 us)", (1.9, 3.0),
             ("undershoot_fast_mv", "undershoot_fast_off_mv"), "lower right"),
}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=pl.DEFAULT_OUT)
    ap.add_argument("-o", "--png")
    ap.add_argument("--bench", choices=sorted(BENCH), default="step")
    a = ap.parse_args()
    png = a.png or os.path.join("docs", "img", a.bench + ".png")
    title, (t0, t1), (us_on, us_off), where = BENCH[a.bench]

    spec = pl.spec_folder(SCRIPT, a.out)
    pl.run_folder(SCRIPT, spec, a.bench, "tt")
    corners = [c for c in CORNERS if os.path.isdir(os.path.join(spec, a.bench, c))]

    fig, (av, aw) = pl.new_figure(rows=2)
    for c in corners:
        d = pl.run_folder(SCRIPT, spec, a.bench, c)
        col = pl.CORNER_COLOUR[c]
        for state, style, fig_name in (("on", "-", us_on), ("off", "--", us_off)):
            t = pl.read_table(SCRIPT, os.path.join(d, f"{a.bench}_{state}.dat"), ["time", "v(vout)", "fwd"])
            dip = pl.run_figure(SCRIPT, d, fig_name)
            x = [v * 1e6 for v in t["time"]]
            keep = [i for i, v in enumerate(x) if t0 <= v <= t1]
            xs = [x[i] for i in keep]
            av.plot(xs, [t["v(vout)"][i] for i in keep], style, color=col, lw=1,
                    label=f"{c}, bulk {state}: dip {dip:.1f} mV")
            aw.plot(xs, [t["fwd"][i] * 1e3 for i in keep], style, color=col, lw=1)
    av.set_ylabel("VOUT (V)")
    aw.set_ylabel("VIN - WELL (mV)")
    aw.set_xlabel("time (us)")
    av.legend(fontsize=6, ncol=2 if len(corners) > 1 else 1, loc=where)
    for ax in (av, aw):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
        ax.set_xlim(t0, t1)
    missing = [c for c in CORNERS if c not in corners]
    note = f" (no {', '.join(missing)} run there)" if missing else ""
    pl.save(SCRIPT, fig, png, title + "\nbulk_amp on (solid) and off (dashed, well tied to VIN)",
            pl.runs_named(spec, a.bench, corners) + note)


if __name__ == "__main__":
    main()
