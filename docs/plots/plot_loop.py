"""Draws the loop gain T, broken at the divider's tap, at no load, 50 uA and 5 mA (tt).

Usage, from the project's root:
    python3 docs/plots/plot_loop.py [OUT] [-o PNG] [--corner tt]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec); writes docs/img/loop.png by default.
Data: loop/CORNER/loop_0.dat, loop_50u.dat and loop_5m.dat, written by the loop bench with wrdata
(frequency, tdb = |T| in dB, tph = phase of T in deg) from the vectors its margins are read from, with
both paths closed (mode 0); the legend's crossover and phase margin are the figures the same run printed.
"""
import os

import plotlib as pl

SCRIPT = __file__
LOADS = [  # file suffix, label, margin and crossover figures the bench prints
    ("0", "no load", "pm_0_deg", "ugf_0_mhz"),
    ("50u", "50 uA", "pm_50u_deg", None),
    ("5m", "5 mA", "pm_5m_deg", "ugf_5m_mhz"),
]
COLOUR = {"0": "tab:blue", "50u": "tab:orange", "5m": "tab:purple"}


def main():
    a, spec, d = pl.args_and_run(SCRIPT, __doc__, "loop", "loop.png")
    fig, (am, ap_) = pl.new_figure(rows=2)
    for suffix, label, pm_name, ugf_name in LOADS:
        t = pl.read_table(SCRIPT, os.path.join(d, f"loop_{suffix}.dat"), ["frequency", "tdb", "tph"])
        pm = pl.run_figure(SCRIPT, d, pm_name)
        text = f"{label}: PM {pm:.1f} deg"
        if ugf_name:
            text += f" at {pl.run_figure(SCRIPT, d, ugf_name):.2f} MHz"
        am.semilogx(t["frequency"], t["tdb"], color=COLOUR[suffix], lw=1, label=text)
        ap_.semilogx(t["frequency"], t["tph"], color=COLOUR[suffix], lw=1)
    am.axhline(0, color="0.4", lw=0.6)
    ap_.axhline(-180, color="0.4", lw=0.6)
    am.set_ylabel("|T| (dB)")
    ap_.set_ylabel("phase of T (deg)")
    ap_.set_xlabel("frequency (Hz)")
    ap_.set_yticks(range(0, -721, -180))
    lo = min(ap_.get_ylim()[0], -180)
    ap_.set_ylim(lo, 20)
    am.legend(fontsize=6, loc="lower left")
    for ax in (am, ap_):
        ax.grid(True, which="major", lw=0.3)
        ax.tick_params(labelsize=7)
    pl.save(SCRIPT, fig, a.png,
            f"Loop gain broken at the divider's tap, gate and well paths together ({a.corner})",
            pl.runs_named(spec, "loop", [a.corner]))


if __name__ == "__main__":
    main()
