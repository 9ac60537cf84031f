#!/usr/bin/env bash
# The model's read-out energy and response against the readout bench at every corner; writes doc/model_check.md.
# With a folder argument it reads the readout and model runs that a signoff run left
# there (build/signoff/puf of a CI run) instead of running both benches again; a
# second argument names that run in the report.
set -uo pipefail
cd "$(dirname "$0")/.."
source scripts/recorded_run.sh

out=build/model_check
report=doc/model_check.md
# Named before the report is emptied, which would mark the tree as changed
tree=$(tree_name)

if [ $# -ge 1 ]; then
    runs=$1
    command="the readout and model runs of ${2:-the signoff run in $runs}"
    status=0
    wall=-
else
    rm -rf "$out"
    mkdir -p "$out"
    jobs=${MODEL_CHECK_JOBS:-6}
    runs=$out/runs
    command="signoff sim signoff/puf.toml readout model --corner tt,ss,ff,sf,fs --samples 2 -j $jobs --out $runs"
    echo "== $command"
    start=$(date +%s)
    $command > "$out/runs.log" 2>&1
    status=$?
    wall=$(( $(date +%s) - start ))
fi
python3 scripts/model_check.py --runs "$runs" --tree "$tree" --command "$command" \
    --status "$status" --wall "$wall" > "$report.new" || { rm -f "$report.new"; exit 1; }
mv "$report.new" "$report"
cat "$report"
exit $status
