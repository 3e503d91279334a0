"""Draws VOUT against load current from no load through the current limit to a 1 Ohm short.

Usage, from the project's root:
    python3 docs/plots/plot_vload.py [OUT] [-o PNG]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec). Data: vload/CORNER/vload.dat, written by
the vload bench with wrdata (v(lg), iload, v(vout), ivin, fwd, v(gate)), and the limit's figures the same run
printed in its run.log (ilim_2pct_ma, ilim_short_ma). tt must be there; ss_cold and ff_hot are drawn when their
run folders are, and the caption names the corners drawn. Writes docs/img/vload.png by default.
"""
import argparse
import os

import plotlib as pl

SCRIPT = __file__
CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCH = "vload"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=pl.DEFAULT_OUT)
    ap.add_argument("-o", "--png", default=os.path.join("docs", "img", "vload.png"))
    a = ap.parse_args()

    spec = pl.spec_folder(SCRIPT, a.out)
    pl.run_folder(SCRIPT, spec, BENCH, "tt")
    corners = [c for c in CORNERS if os.path.isdir(os.path.join(spec, BENCH, c))]

    fig, (av, aw) = pl.new_figure(rows=2)
    for c in corners:
        d = pl.run_folder(SCRIPT, spec, BENCH, c)
        col = pl.CORNER_COLOUR[c]
        t = pl.read_table(SCRIPT, os.path.join(d, "vload.dat"), ["iload", "v(vout)", "fwd"])
        onset = pl.run_figure(SCRIPT, d, "ilim_2pct_ma")
        short = pl.run_figure(SCRIPT, d, "ilim_short_ma")
        x = [v * 1e3 for v in t["iload"]]
        av.plot(x, t["v(vout)"], "-", color=col, lw=1,
                label=f"{c}: 2 % drop at {onset:.2f} mA, {short:.2f} mA into 1 Ohm")
        aw.plot(x, [v * 1e3 for v in t["fwd"]], "-", color=col, lw=1)
    av.set_ylabel("VOUT (V)")
    aw.set_ylabel("VIN - WELL (mV)")
    aw.set_xlabel("load current (mA)")
    av.legend(fontsize=6, loc="lower left")
    for ax in (av, aw):
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=7)
        ax.set_xlim(left=0)
    missing = [c for c in CORNERS if c not in corners]
    note = f" (no {', '.join(missing)} run there)" if missing else ""
    pl.save(SCRIPT, fig, a.png,
            "VOUT against load, no load to a 1 Ohm short (DC sweep of a load conductance)\n"
            "past the onset VOUT falls while the current rises to its value into 1 Ohm",
            pl.runs_named(spec, BENCH, corners) + note)


if __name__ == "__main__":
    main()
