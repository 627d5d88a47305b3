#!/bin/sh
# The crossings study's runs, one attempt at a time, each case in its own build folder.
# Usage: sh study/crossings/run.sh ATTEMPT [JOBS]   (from the project's root, after make venv)
set -e
ATTEMPT=${1:?give the attempt, 1 to 7}
JOBS=${2:-2}
ROOT=build/study/crossings
LOCKED=typ,slow,fast
CROSSINGS=ss_cold,ff_hot_low,ss_hot_high,ff_hot_high,least_current,most_current,tt_hot_low,tt_hot_high

# case NAME BENCHES OPTIONS...: ascstack sim at CORNERS (the locked corners and every crossing unless set)
case_run() {
  name=$1 benches=$2
  shift 2
  out=$ROOT/$name
  mkdir -p "$ROOT"
  .venv/bin/ascstack sim drive --bench "$benches" --corners "${CORNERS:-$LOCKED,$CROSSINGS}" --jobs "$JOBS" "$@" \
    --build "$out" --out "$out/sim" > "$out.log" 2>&1 \
    || { echo "run.sh: $name failed, see $out.log" >&2; exit 1; }
  echo "$name"
}

case $ATTEMPT in
1)
  # the landed schematic at every crossing; power-up runs one corner at a
  # time, so that a corner where it prints no ratio leaves the others' figures
  case_run base op,sp,pcomp,stress --full-trim none --low-step 0.18 --on-step 0
  for corner in $(echo "$LOCKED,$CROSSINGS" | tr , ' '); do
    (CORNERS=$corner case_run "base_power_up_$corner" power_up --full-trim none --low-step 0.18 --on-step 0) || true
  done ;;
2)
  # the full-mode input trim alone, three resistances
  for trim in 2.2k 1.5k 1k; do
    case_run "trim$trim" sp --full-trim "$trim" --low-step 0.18 --on-step 0
  done
  CORNERS=slow,fast case_run trim1.5k_pcomp pcomp --full-trim 1.5k --low-step 0.18 --on-step 0 ;;
3)
  # the trim's margin given back to the span through the low-mode step
  for step in 0.20 0.22; do
    case_run "trim1.5k_k$step" sp --full-trim 1.5k --low-step "$step" --on-step 0
  done
  case_run "trim1.5k_k0.20_all" op,pcomp,stress --full-trim 1.5k --low-step 0.20 --on-step 0 ;;
4)
  # levers on the CG gate's peak at most_current against the CG drain-source peak at fast
  CORNERS=fast,most_current,slow,ss_cold,ff_hot_low
  for bypass in 0.6p 0.7p; do
    case_run "trim1.5k_k0.20_c$bypass" stress,pcomp,sp --full-trim 1.5k --low-step 0.20 --on-step 0 \
      --cg-bypass "$bypass"
  done
  case_run trim1.5k_k0.20_f3 stress,pcomp,sp --full-trim 1.5k --low-step 0.20 --on-step 0 --replica-fingers 3
  case_run trim1.5k_k0.20_r46 stress,pcomp,sp --full-trim 1.5k --low-step 0.20 --on-step 0 --drain-load 46
  for on in 0.06 0.08; do
    case_run "trim1.5k_k0.20_on$on" stress,pcomp,sp --full-trim 1.5k --low-step 0.20 --on-step "$on"
  done ;;
5)
  # the on step with the low step raised to give the span back, at every corner
  for case in "0.21 0.06" "0.22 0.07"; do
    set -- $case
    case_run "trim1.5k_k$1_on$2" op,sp,pcomp,stress --full-trim 1.5k --low-step "$1" --on-step "$2"
  done ;;
6)
  # a smaller CG bypass, which lets the CG gates follow the drain further, for the CG drain-source peak at fast
  case_run trim1.5k_k0.22_on0.07_c0.45p op,sp,pcomp,stress --full-trim 1.5k --low-step 0.22 --on-step 0.07 \
    --cg-bypass 0.45p ;;
7)
  # the chosen point: power-up at every corner, 40 mismatch samples at typ
  for corner in $(echo "$LOCKED,$CROSSINGS" | tr , ' '); do
    CORNERS=$corner case_run "chosen_power_up_$corner" power_up
  done
  CORNERS=typ case_run chosen_mc sp --mc 40 ;;
*)
  echo "run.sh: no attempt $ATTEMPT" >&2
  exit 2 ;;
esac
