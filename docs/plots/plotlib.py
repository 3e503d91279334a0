"""Shared helpers of the datasheet's plot scripts (docs/plots/plot_*.py).

Each script reads one signoff output folder: the spec folder that `signoff run` leaves
(build/signoff/tobulkldo/spec, the default) or the folder given to `signoff sim ... --out DIR` (DIR, or
DIR/spec). Inside it each run has its own folder, BENCH/CORNER/, with the deck, run.log and the data
files the deck wrote with wrdata. A missing or empty file is an error: the script exits non-zero and
draws nothing. Each picture is about 640 x 400 px, and its caption names the run folder it was drawn from.
"""
import argparse
import math
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEFAULT_OUT = "build/signoff/tobulkldo/spec"
SIZE_IN = (6.4, 4.0)   # 640 x 400 px at 100 dpi
DPI = 100

# one colour per corner, the same in every plot
CORNER_COLOUR = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def fail(script, msg):
    sys.stderr.write(f"{os.path.basename(script)}: {msg}\n")
    sys.exit(1)


def args_and_run(script, doc, bench, png_name):
    """Parses [OUT] [-o PNG] [--corner C]; returns (args, the spec folder, BENCH's run folder at that corner)."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("out", nargs="?", default=DEFAULT_OUT)
    ap.add_argument("-o", "--png", default=os.path.join("docs", "img", png_name))
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    spec = spec_folder(script, a.out)
    return a, spec, run_folder(script, spec, bench, a.corner)


def spec_folder(script, out):
    """The folder holding BENCH/CORNER/ run folders: OUT itself, or OUT/spec after `signoff sim --out`."""
    if not os.path.isdir(out):
        fail(script, f"no output folder {out}")
    sub = os.path.join(out, "spec")
    return sub if os.path.isdir(sub) else out


def run_folder(script, spec, bench, corner):
    """BENCH/CORNER/ under the spec folder; an error if it is not there."""
    d = os.path.join(spec, bench, corner)
    if not os.path.isdir(d):
        fail(script, f"no run folder {d} (run the {bench} bench at {corner} first)")
    return d


def shown(path):
    """A path as the caption names it: relative to the working directory when inside it."""
    p = os.path.realpath(path)
    rel = os.path.relpath(p)
    return p if rel.startswith("..") else rel


def need_file(script, path):
    if not os.path.isfile(path):
        fail(script, f"missing {path}")
    if os.path.getsize(path) == 0:
        fail(script, f"empty {path}")
    return path


def read_table(script, path, columns, sep=None):
    """Columns of a text table with a header line of names (ngspice wrdata with wr_singlescale and
    wr_vecnames, or a CSV with sep=","). Returns {name: [floats]}; an error if a named column is
    missing, if there are no rows, or if a column holds no finite number."""
    need_file(script, path)
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        fail(script, f"{path} holds no data rows")
    head = [h.strip() for h in (lines[0].split(sep) if sep else lines[0].split())]
    for c in columns:
        if c not in head:
            fail(script, f"{path} has no column {c} (header: {' '.join(head)})")
    idx = [head.index(c) for c in columns]
    data = {c: [] for c in columns}
    for n, ln in enumerate(lines[1:], start=2):
        cells = ln.split(sep) if sep else ln.split()
        if len(cells) != len(head):
            fail(script, f"{path} line {n}: {len(cells)} fields, header has {len(head)}")
        try:
            for c, i in zip(columns, idx):
                data[c].append(float(cells[i]))
        except ValueError:
            fail(script, f"{path} line {n}: not a number")
    for c in columns:
        if not any(math.isfinite(v) for v in data[c]):
            fail(script, f"{path}: column {c} holds no finite number")
    return data


def run_figure(script, rundir, name):
    """The figure NAME as the run printed it in run.log ("name = number"); the last value printed."""
    log = need_file(script, os.path.join(rundir, "run.log"))
    val = None
    pat = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
    with open(log, errors="replace") as f:
        for ln in f:
            m = pat.match(ln)
            if m:
                val = float(m.group(1))
    if val is None:
        fail(script, f"{log} prints no figure {name}")
    return val


def new_figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, [a[0] for a in axes]


def runs_named(spec, bench, corners):
    """How a caption names the run folders of one bench: SPEC/BENCH/CORNER or SPEC/BENCH/{C1,C2}."""
    real = [os.path.realpath(os.path.join(spec, bench, c)) for c in corners]
    parents = {os.path.dirname(r) for r in real}
    if len(corners) == 1 or len(parents) > 1:
        return ", ".join(shown(r) for r in real)
    return f"{shown(parents.pop())}/{{{','.join(corners)}}}"


def save(script, fig, png, title, src):
    """Title on top, a caption naming the script and the run folder(s) SRC at the foot, and the same in
    the PNG's text fields."""
    fig.suptitle(title, fontsize=9)
    caption = textwrap.wrap(f"drawn by docs/plots/{os.path.basename(script)} from {src}", width=150,
                            break_on_hyphens=False)
    fig.text(0.01, 0.005, "\n".join(caption), fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.005 + 0.022 * len(caption), 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    fig.savefig(png, dpi=DPI, metadata={
        "Software": f"docs/plots/{os.path.basename(script)} (matplotlib {matplotlib.__version__})",
        "Source": src,
        "Title": title,
    })
    plt.close(fig)
    size = os.path.getsize(png)
    if size == 0:
        fail(script, f"wrote an empty {png}")
    print(f"{os.path.basename(script)}: {png} ({size // 1024} kB) from {src}", file=sys.stderr)
