#!/bin/sh
# Runs the start-up decks, each in its own fresh folder under /tmp.
# Usage: sh run.sh   (ngspice 45 on PATH, PDK_ROOT set, python3 for the rating check)
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT}"
export PDK=ihp-sg13g2
BASE=$(mktemp -d /tmp/startup.XXXXXX)
echo "run folder: $BASE"

for deck in hand_calc plain_tt plain_ff startup_tt startup_ss startup_ff startup_ff_edge; do
  mkdir "$BASE/$deck"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$HERE"/*.inc "$HERE/$deck.sp" "$BASE/$deck/"
  (cd "$BASE/$deck" && ngspice -b "$deck.sp" > "$deck.log" 2>&1)
  grep '^RESULT' "$BASE/$deck/$deck.log" | sed "s/^RESULT/$deck/"
done

python3 "$HERE/stress.py" "$BASE"/startup_tt "$BASE"/startup_ss "$BASE"/startup_ff "$BASE"/startup_ff_edge
