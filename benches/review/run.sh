#!/usr/bin/env bash
# obk_dmaj3_4 review benches
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
decks=("$@")
if [ ${#decks[@]} -eq 0 ]; then
  decks=(dmaj3_b_fall_tt.cir dmaj3_glitch_sf_hot.cir)
fi

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"

# Prefix every M line with X because the kit's FETs are subcircuits in the combined library.
mkdir -p "$here/run"
sed -E 's/^([Mm])/X\1/' "$root/cells/obk_dmaj3_4/obk_dmaj3_4.cdl" > "$here/run/obk_dmaj3_4.spice"

# run each deck and print its figures
cd "$here"
status=0
for deck in "${decks[@]}"; do
  log="run/${deck%.cir}.log"
  echo "== $deck (log in benches/review/$log)"
  stdbuf -oL ngspice -b "$deck" 2>&1 | tee "$log" | grep --line-buffered -E '^(B_FALL|GLITCH) ' || true

  # flag aborted runs and failed measures
  if grep -qiE 'error|timestep too small|aborted|failed' "$log"; then
    echo "== $deck: ngspice reported errors, see $log"
    status=1
  fi
done
exit $status
