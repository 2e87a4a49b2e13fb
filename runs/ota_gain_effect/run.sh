#!/usr/bin/env bash
# Filter cutoff at FSEL 0 and a forced capacitor code, transistor OTA against a stand-in.
# usage: runs/ota_gain_effect/run.sh CORNER CODE   (from the project's root, after make corners)
set -euo pipefail
corner=$1 code=$2
here=$(cd "$(dirname "$0")" && pwd)
work=build/runs/ota_gain_effect/$corner.$code
mkdir -p "$work"
cp build/spice/.spiceinit "$work"/
cp build/corners/$corner.spice "$work"/corner.spice
bits=""
for k in 0 1 2 3 4 5 6; do bits="$bits b$k=$(( (code >> k) & 1 ))"; done
echo ".param$bits" > "$work"/code.spice
for ota in transistor ideal; do
    if [ $ota = transistor ]; then cp cells/ota.sp "$work"/ota_under_test.sp
    else cp "$here"/ideal_ota.sp "$work"/ota_under_test.sp; fi
    sed "s#\.\./\.\./#$PWD/#" "$here"/deck.sp > "$work"/deck.sp
    (cd "$work" && ngspice -b deck.sp > $ota.log 2>&1)
    printf '%s %s code %s: ' "$corner" "$ota" "$code"
    grep -E '^fc_hz' "$work"/$ota.log || { echo "no cutoff"; exit 1; }
done
