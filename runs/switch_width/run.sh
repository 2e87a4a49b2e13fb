#!/usr/bin/env bash
# Filter bench with the NMOS switches of the given cells twice as wide, filter and replica alike.
# usage: runs/switch_width/run.sh CORNER CELL...   (from the project's root, after make corners logic)
# example: runs/switch_width/run.sh ss_cold rarray capbank
set -euo pipefail
corner=$1
shift
name=$(IFS=_; echo "$*")
work=build/runs/switch_width/$corner.$name
rm -rf "$work"
mkdir -p "$work"/tree/build
rsync -a --exclude build --exclude .git ./ "$work"/tree/
cp -r build/logic "$work"/tree/build/
for cell in "$@"; do python3 runs/switch_width/widen.py "$work"/tree/cells/$cell.sp; done
cd "$work"/tree
signoff sim signoff/purcal.toml filter --corner "$corner" --samples 0 -j 1 --out ../sim
