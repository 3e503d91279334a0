"""Draws the rejection of ripple on VIN at 5 mA against frequency, bulk_amp on and off (tt).

Usage, from the project's root:
    python3 docs/plots/plot_psrr.py [OUT] [-o PNG] [--corner tt]
OUT is a signoff output folder (default build/signoff/tobulkldo/spec); writes docs/img/psrr.png by default.
Data: psrr/CORNER/psrr_on.dat (frequency, rej) and psrr_off.dat (frequency, rej_off), written by the psrr
bench with wrdata, rejection = -20 log10 |vout/vin| in dB; the legend's 10 kHz values are the figures the
same run printed (psrr_10k_db, psrr_10k_off_db).
"""
import os

import plotlib as pl

SCRIPT = __file__


def main():
    a, spec, d = pl.args_and_run(SCRIPT, __doc__, "psrr", "psrr.png")
    fig, (ax,) = pl.new_figure(rows=1)
    for state, col, style, fig_name in (("on", "rej", "-", "psrr_10k_db"),
                                        ("off", "rej_off", "--", "psrr_10k_off_db")):
        t = pl.read_table(SCRIPT, os.path.join(d, f"psrr_{state}.dat"), ["frequency", col])
        at10k = pl.run_figure(SCRIPT, d, fig_name)
        ax.semilogx(t["frequency"], t[col], style, color="tab:blue", lw=1,
                    label=f"bulk_amp {state}: {at10k:.1f} dB at 10 kHz")
    ax.axvline(10e3, color="0.5", lw=0.5, ls=":")
    ax.axhline(0, color="0.4", lw=0.6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(True, which="major", lw=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7, loc="lower left")
    pl.save(SCRIPT, fig, a.png,
            f"Rejection of ripple on VIN at 5 mA ({a.corner}), bulk_amp on (solid) and off (dashed)",
            pl.runs_named(spec, "psrr", [a.corner]))


if __name__ == "__main__":
    main()
