#!/usr/bin/env bash
# The screening record: two tilt enrollments at 1.8 V and 25 C and a normal enrollment at the
# corner for every corner's process and eight seeds; writes doc/screening.md.
set -uo pipefail
cd "$(dirname "$0")/.."
source scripts/recorded_run.sh

out=build/screening
record=$out/record
rm -rf "$out"
mkdir -p "$record"
samples=${SCREENING_SAMPLES:-8}
jobs=${SCREENING_JOBS:-6}
tree=$(tree_name)

# Each run is one die: its resolve at the corner and its two tilt enrollments, one after the other.
# signoff sim exits non-zero when a die misses a screening row; a die whose files are
# missing fails here instead.
failed=0
for corner in tt ss ff sf fs; do
    echo "== signoff sim signoff/puf.toml screening --corner $corner --samples $samples -j $jobs"
    signoff sim signoff/puf.toml screening --corner "$corner" --samples "$samples" -j "$jobs" \
        --out "$out/$corner" > "$out/$corner.log" 2>&1
    for sample in $(seq 1 "$samples"); do
        die=$out/$corner/spec/screening/${corner}_sample_$sample/die
        [ -d "$die" ] || { echo "no die folder $die" >&2; failed=1; continue; }
        mkdir -p "$record/$corner"
        cp -r "$die" "$record/$corner/seed_$sample"
    done
done
[ $failed -eq 0 ] || { echo "run_screening: a run failed; doc/screening.md is left as it was" >&2; exit 1; }

python3 scripts/screening_doc.py --record "$record" --seeds "$samples" --out doc/screening.md \
    --run "make screening on $tree, $samples mismatch samples a corner"
