#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# make would keep the steps of an earlier run whose hooks have changed since
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/figures.txt"

# yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export SAHLA_FIGURES=$work/figures.txt

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

if ! orfs finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# make run pipes openroad through tee, so success is the figures file that the report writes last
orfs run RUN_SCRIPT="$root/flow/report.tcl" >"$work/report.log" 2>&1 || true
if [ ! -s "$work/figures.txt" ]; then
    tail -n 30 "$work/report.log" >&2
    echo "report failed, log in $work/report.log" >&2
    exit 1
fi
cat "$work/figures.txt"
