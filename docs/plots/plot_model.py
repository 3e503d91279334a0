"""Draws the model's load step against the transistors', bulk_amp on and off (tt).

Usage, from the project's root:
    python3 docs/plots/plot_model.py [OUT] [-o PNG] [--corner tt]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec); writes docs/img/model_step.png by
default. Data: model/CORNER/model_step.csv, written by the model bench, with the header
time_us,vout_model_on,vout_tr_on,vout_model_off,vout_tr_off (time in us, VOUT in V: the real-number
model and the transistors, BULK_EN high and low, the same load step).
"""
import os

import plotlib as pl

SCRIPT = __file__
COLUMNS = ["time_us", "vout_model_on", "vout_tr_on", "vout_model_off", "vout_tr_off"]


def main():
    a, spec, d = pl.args_and_run(SCRIPT, __doc__, "model", "model_step.png")
    t = pl.read_table(SCRIPT, os.path.join(d, "model_step.csv"), COLUMNS, sep=",")
    fig, (ax,) = pl.new_figure(rows=1)
    for state, col in (("on", "tab:blue"), ("off", "tab:orange")):
        ax.plot(t["time_us"], t[f"vout_tr_{state}"], "-", color=col, lw=1.8, alpha=0.45,
                label=f"transistors, bulk_amp {state}")
        ax.plot(t["time_us"], t[f"vout_model_{state}"], "--", color=col, lw=1,
                label=f"model, bulk_amp {state}")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VOUT (V)")
    ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7, loc="lower right")
    pl.save(SCRIPT, fig, a.png,
            f"Load step: the real-number model against the transistors ({a.corner})",
            pl.runs_named(spec, "model", [a.corner]) + "/model_step.csv")


if __name__ == "__main__":
    main()
