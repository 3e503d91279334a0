#!/bin/sh
# Draws the datasheet's plots from one signoff output folder.
# Usage, from the project's root: sh docs/plots/draw.sh [OUT_FOLDER] [PNG_FOLDER]
#   OUT_FOLDER: the spec folder `signoff run` leaves (default build/signoff/tobulkldo/spec), or a folder
#               given to `signoff sim ... --out`, holding BENCH/CORNER/ run folders with the benches' data.
#   PNG_FOLDER: where the PNGs go (default docs/img).
# Needs python3 with matplotlib. Stops at the first plot whose data is missing or empty, and exits non-zero.
set -eu
out=${1:-build/signoff/tobulkldo/spec}
png=${2:-docs/img}
here=$(dirname "$0")
mkdir -p "$png"
python3 "$here/plot_step.py"  "$out" --bench step -o "$png/step.png"
python3 "$here/plot_step.py"  "$out" --bench fast -o "$png/fast.png"
python3 "$here/plot_loop.py"  "$out" -o "$png/loop.png"
python3 "$here/plot_psrr.py"  "$out" -o "$png/psrr.png"
python3 "$here/plot_model.py" "$out" -o "$png/model_step.png"
python3 "$here/plot_vload.py" "$out" -o "$png/vload.png"
python3 "$here/plot_trim.py" "$out" -o "$png/trim.png"
