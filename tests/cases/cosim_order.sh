#!/bin/sh
# cosim_order.sh: runs tests/cases/cosim_order.sp with plain ngspice from the project root
# (the deck's $ROOT is replaced by that root, as signoff does), builds the co-simulation first,
# and checks the printed figures. Exit 0 when every figure has its expected value.
#   usage, from anywhere: sh tests/cases/cosim_order.sh
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
make -s -C "$ROOT/logic"
OUT=$(mktemp -d)
trap 'rm -rf "$OUT"' EXIT
sed "s|\$ROOT|$ROOT|g" "$ROOT/tests/cases/cosim_order.sp" > "$OUT/cosim_order.sp"
(cd "$OUT" && ngspice -b cosim_order.sp > run.log 2>&1) || { cat "$OUT/run.log"; exit 1; }
fail=0
for want in reset_code=16 reset_c4=1 reset_c0=0 reset_strobe=0 reset_done=0 \
            s1_trial1=16 s1_trial2=24 s1_trial3=20 s1_trial4=22 s1_trial5=21 \
            s1_strobe_10us=1 s1_done_34us=0 \
            code_t21=21 done_t21=1 code_t0=0 done_t0=1 code_t31=31 done_t31=1 \
            code_t10=10 done_t10=1 async_reset_code=16 async_reset_done=0 strobes=20 \
            en_low_code=16 en_low_strobe=0 en_low_done=0 en_after_code=16 en_after_done=0 \
            en_cut_done_max=0 en_cut_strobes=2 en_restart_code=5 en_restart_done=1 \
            en_strobes=7 stored_trim=11 stored_result=5 stored_en_low_trim=11 \
            stored_en_low_result=16 stored_after_en_trim=11 search_sel_trim=16; do
    name=${want%%=*}; value=${want#*=}
    got=$(sed -n "s/^$name = \([-0-9.e+]*\).*/\1/p" "$OUT/run.log" | head -1)
    if [ -n "$got" ] && awk "BEGIN { exit !($got == $value) }"; then
        echo "$name = $got"
    else
        echo "$name = ${got:-missing}   FAIL (expected $value)"; fail=1
    fi
done
[ $fail -eq 0 ] && echo "cosim_order: PASS" || { echo "cosim_order: FAIL"; exit 1; }
