#!/usr/bin/env bash
# Solve every drawn cell with randomised search at another seed, draw it and run signoff's drawn
# checks on it. Free spans that move find rules the model leaves out.
set -euo pipefail
seed=$1
python=build/venv/bin/python
dir=build/probe/seed_$seed
rm -rf "$dir"
mkdir -p "$dir/models" "$dir/solutions"
cells=$(build/target/release/hfo cells)
same=0
for cell in $cells; do
    cp "build/models/$cell.txt" "build/models/$cell.meta.json" "$dir/models/"
    "$python" solver/cpsat.py "$dir/models/$cell.txt" "$dir/solutions/$cell.json" --seed "$seed" --randomize > /dev/null
    build/target/release/hfo draw "$cell" --build "$dir" > /dev/null

    # A drawing equal to seed 1 probes nothing, so it fails the seed.
    "$python" tests/seed_compare.py "$cell" build "$dir" | tee -a "$dir/compare.txt" | sed "s/^/seed $seed: /" || same=1
done

list=$(printf '"%s", ' $cells)
cat > "$dir/probe.toml" <<TOML
include = "signoff/hfo.limits.toml"
name = "probe_$seed"
[library]
cells = [${list%, }]
layout = "$dir/gds/{cell}.gds"
schematic = "cells/{cell}.cdl"
lef = ["$dir/lef/{cell}.lef"]
TOML
signoff run "$dir/probe.toml" --only drc,lvs,lef,abutment,original > "$dir/signoff.txt" 2>&1 || true
grep -E "^(PASS|FAIL|ERROR)|^        (fail|error)" "$dir/signoff.txt" | sed "s/^/seed $seed: /"
! grep -qE "^(FAIL|ERROR)" "$dir/signoff.txt" && [ "$same" = 0 ]
