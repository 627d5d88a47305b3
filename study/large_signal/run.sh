#!/bin/sh
# The study's runs, one attempt at a time, each case in its own build folder.
# Usage: sh study/large_signal/run.sh ATTEMPT [JOBS]   (from the project's root, after make venv)
set -e
ATTEMPT=${1:?give the attempt, 1 to 4, 6, 7 or typ}
JOBS=${2:-2}
ROOT=build/study/large_signal

# case NAME BENCHES OPTIONS...: ascstack sim at CORNERS (slow and fast unless set) into ROOT/NAME
case_run() {
  name=$1 benches=$2
  shift 2
  out=$ROOT/$name
  mkdir -p "$ROOT"
  .venv/bin/ascstack sim drive --bench "$benches" --corners "${CORNERS:-slow,fast}" --jobs "$JOBS" "$@" \
    --build "$out" --out "$out/sim" > "$out.log" 2>&1 \
    || { echo "run.sh: $name failed, see $out.log" >&2; exit 1; }
  echo "$name"
}

case $ATTEMPT in
1)
  # drain load against the CG bypass
  for load in 80 58 54 51 47; do
    for bypass in 1p 0.5p; do
      case_run "r${load}_c${bypass}" pcomp,stress --drain-load "$load" --cg-bypass "$bypass"
    done
  done ;;
2)
  # a low mode that parks the largest cell, at two loads
  for load in 51 47; do
    case_run "r${load}_c1p_low011" pcomp,stress,sp --drain-load "$load" --cg-bypass 1p \
      --modes low=011,mid=110,full=111
  done ;;
3)
  # a higher on level from a denser replica, with a lower load and a smaller bypass
  for fingers in 2 1; do
    case_run "r47_c0.75p_low011_f${fingers}" pcomp,stress,sp --drain-load 47 --cg-bypass 0.75p \
      --modes low=011,mid=110,full=111 --replica-fingers "$fingers"
  done ;;
4)
  # more low-mode current against the spread that parking the largest cell costs
  for share in 0.84 0.9; do
    case_run "r47_c0.75p_low011_f2_s${share}" pcomp,stress,sp --drain-load 47 --cg-bypass 0.75p \
      --modes low=011,mid=110,full=111 --replica-fingers 2 --shares "low=$share"
  done ;;
6)
  # the built level ladder: low mode's levels a share of the replica's CG gate-source voltage lower
  for case in "47 0.75p" "51 0.75p" "51 0.6p"; do
    set -- $case
    CORNERS=typ,slow,fast case_run "r$1_c$2_f2_k0.164" pcomp,stress,sp --drain-load "$1" --cg-bypass "$2" \
      --replica-fingers 2 --low-step 0.164
  done ;;
7)
  # more low-mode current for the spread, a larger step for the span, and a smaller bypass for stress at 51 ohm
  for case in "0.55p 0.18" "0.5p 0.18" "0.55p 0.17"; do
    set -- $case
    CORNERS=typ,slow,fast case_run "r51_c$1_f2_k$2_s0.84" pcomp,stress,sp --drain-load 51 --cg-bypass "$1" \
      --replica-fingers 2 --low-step "$2" --shares low=0.84
  done ;;
typ)
  # the typical corner of the best case of attempt 3
  CORNERS=typ case_run "r47_c0.75p_low011_f2_typ" pcomp,stress,sp --drain-load 47 --cg-bypass 0.75p \
    --modes low=011,mid=110,full=111 --replica-fingers 2 ;;
*)
  echo "run.sh: attempt $ATTEMPT is none of 1, 2, 3, 4, 6, 7 and typ" >&2
  exit 1 ;;
esac
.venv/bin/python study/large_signal/table.py "$ROOT"
