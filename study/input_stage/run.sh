#!/bin/sh
# The input stage study's runs, one step at a time, each case in its own build folder.
# Usage: sh study/input_stage/run.sh STEP [JOBS]   (from the project's root, after make venv)
set -e
STEP=${1:?give the step: feed, units, shunt, samples or pcomp}
JOBS=${2:-2}
ROOT=build/study/input_stage
BASE="--drain-load 51 --cg-bypass 0.75p --replica-fingers 2 --low-step 0.164"

fail() {
  echo "run.sh: $1 failed, see $2" >&2
  exit 1
}

# sized NAME OPTIONS...: the admittance bench at typ, then the sp bench at typ, slow
# and fast with the input match sized for the pin admittance that the first run gave
sized() {
  name=$1
  shift
  out=$ROOT/$name
  mkdir -p "$out"
  .venv/bin/ascstack sim drive --bench admittance --corners typ --jobs "$JOBS" $BASE "$@" \
    --build "$out/admittance" --out "$out/admittance/sim" > "$out/admittance.log" 2>&1 \
    || fail "$name" "$out/admittance.log"
  pin=$(.venv/bin/python study/input_stage/table.py pin "$out/admittance/sim/results.csv") \
    || fail "$name" "$out/admittance/sim/results.csv"
  .venv/bin/python -m ascstack.design.match --pin-admittance "$pin" > "$out/match.txt" \
    || fail "$name" "$out/match.txt"
  .venv/bin/ascstack sim drive --bench sp --corners typ,slow,fast ${MC:+--mc "$MC"} --jobs "$JOBS" $BASE "$@" \
    --pin-admittance "$pin" --build "$out/sp" --out "$out/sp/sim" > "$out/sp.log" 2>&1 \
    || fail "$name" "$out/sp.log"
  echo "$name $pin"
}

case $STEP in
feed)
  # the gate feed, each with the input match sized for its own pin
  for ohms in 1k 2k 5k 10k 20k 50k; do
    sized "g$ohms" --gate-resistance "$ohms" --input-units 2 --load-shunt none
  done
  # control: 10 kohm with the match left at PIN_ADMITTANCE
  out=$ROOT/g10k_unsized
  mkdir -p "$out"
  .venv/bin/ascstack sim drive --bench sp --corners typ,slow,fast --jobs "$JOBS" $BASE --gate-resistance 10k \
    --input-units 2 --load-shunt none --pin-admittance 0.893+j13.983 --build "$out/sp" --out "$out/sp/sim" \
    > "$out/sp.log" 2>&1 \
    || fail g10k_unsized "$out/sp.log"
  .venv/bin/python study/input_stage/table.py table "$ROOT" g1k ;;
units)
  # coupling units at two feeds
  for case in 10k:3 10k:4 10k:6 10k:8 20k:3 20k:4; do
    ohms=${case%:*} units=${case#*:}
    sized "g${ohms}_u$units" --gate-resistance "$ohms" --input-units "$units" --load-shunt none
  done
  .venv/bin/python study/input_stage/table.py table "$ROOT" g1k ;;
shunt)
  # load shunts on the chosen input
  shunted=""
  for ohms in 2k 2.5k 3k 5k; do
    shunted="$shunted g${GATE:?set GATE}_u${UNITS:?set UNITS}_s$ohms"
    sized "g${GATE:?set GATE}_u${UNITS:?set UNITS}_s$ohms" --gate-resistance "$GATE" --input-units "$UNITS" \
      --load-shunt "$ohms"
  done
  # the gain columns are taken against the same input without a shunt
  .venv/bin/python study/input_stage/table.py table "$ROOT" "g${GATE}_u$UNITS"
  .venv/bin/python study/input_stage/table.py band "$ROOT" 1 "g${GATE}_u$UNITS" $shunted ;;
samples)
  # the chosen design over 40 mismatch samples at typ
  MC=40 sized "chosen_mc40" --gate-resistance "${GATE:?set GATE}" --input-units "${UNITS:?set UNITS}" \
    --load-shunt "${SHUNT:?set SHUNT}"
  .venv/bin/python study/input_stage/table.py samples "$ROOT" chosen_mc40 ;;
pcomp)
  # compression of the base input against the chosen one, each with its own input match
  for case in "base 1k 2 none 0.9150+j13.9980" "chosen $GATE $UNITS $SHUNT 1.0798+j18.0779"; do
    set -- $case
    out=$ROOT/pcomp_$1
    mkdir -p "$out"
    .venv/bin/ascstack sim drive --bench pcomp --corners typ,slow,fast --jobs "$JOBS" $BASE --gate-resistance "$2" \
      --input-units "$3" --load-shunt "$4" --pin-admittance "$5" --build "$out" --out "$out/sim" > "$out.log" 2>&1 \
      || fail "pcomp_$1" "$out.log"
    grep -E "^pcomp +(ocp1db_full_dbm|ocp1db_span_db|full_gain_db|low_gain_db) " "$out.log" | sed "s/^/$1 /"
  done ;;
*)
  echo "run.sh: step $STEP is none of feed, units, shunt, samples and pcomp" >&2
  exit 1 ;;
esac
