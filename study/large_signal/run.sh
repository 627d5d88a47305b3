#!/bin/sh
# First attempt: pcomp and stress at slow and fast over the drain load and the CG bypass.
# Usage: sh study/large_signal/run.sh [JOBS]   (from the project's root, after make venv)
set -e
JOBS=${1:-2}
for load in 80 58 54 51 47; do
  for bypass in 1p 0.5p; do
    out=build/study/large_signal/r${load}_c${bypass}
    .venv/bin/ascstack sim drive --bench pcomp,stress --corners slow,fast --jobs "$JOBS" \
      --drain-load "$load" --cg-bypass "$bypass" --build "$out" --out "$out/sim" > "$out.log" 2>&1 \
      || { echo "run.sh: $out failed, see $out.log" >&2; exit 1; }
    echo "$out"
  done
done
.venv/bin/python study/large_signal/table.py build/study/large_signal
