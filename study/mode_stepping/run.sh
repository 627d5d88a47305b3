#!/bin/sh
# Run the mode-stepping decks in a fresh /tmp folder with a copy of the kit's .spiceinit.
# Usage: sh run.sh      (needs ngspice 45 on PATH and PDK_ROOT set; PDK is forced to ihp-sg13g2)
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?set PDK_ROOT}"
export PDK=ihp-sg13g2
INIT="$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"
RUN=$(mktemp -d /tmp/mode_stepping.XXXXXX)
cp "$INIT" "$RUN/.spiceinit"
cp "$HERE"/*.sp "$RUN/"
echo "run folder: $RUN"
cd "$RUN"
for d in a_alterparam_noreset b_alterparam_reset b2_alterparam_reset_setseed_once c_alter_dc; do
  ngspice -b "$d.sp" > "$d.log" 2>&1
  grep '^RESULT' "$d.log"
done
# B3: seed only via 'set rndseed=7' appended to a copy of the kit's .spiceinit; run twice
mkdir rndseed
cp "$INIT" rndseed/.spiceinit
printf '\nset rndseed=7\n' >> rndseed/.spiceinit
cp b3_alterparam_reset_rndseed.sp rndseed/
cd rndseed
for n in 1 2; do
  ngspice -b b3_alterparam_reset_rndseed.sp > "b3_run$n.log" 2>&1
  grep '^RESULT' "b3_run$n.log" | sed "s/^RESULT b3/RESULT b3.run$n/"
done
