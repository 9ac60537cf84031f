#!/usr/bin/env bash
# Normal mode with and without the screening devices: the resolve bench at tt over eight seeds,
# once on this tree and once on a copy whose decoder, bitline precharge and wire loads are those
# of the commit before the screening mode, with the tilt block left out. Writes doc/normal_mode.md.
set -uo pipefail
cd "$(dirname "$0")/.."
source scripts/recorded_run.sh

base=${NORMAL_MODE_BASE:-96e34a6}
samples=${NORMAL_MODE_SAMPLES:-8}
out=build/normal_mode
here=$(pwd -P)
rm -rf "$out"
mkdir -p "$out/without"
tree=$(tree_name)

# THE COPY WITHOUT THE SCREENING DEVICES
rsync -a --exclude build --exclude .git ./ "$out/without/"
for file in cells/puf_decoder.spice cells/puf_blpre.spice benches/include/wire_loads.spi; do
    git show "$base:$file" > "$out/without/$file" || { echo "cannot read $file at $base" >&2; exit 1; }
done
circuit=$out/without/benches/include/resolve_circuit.spi
sed -i -e '/^xtilt /d' \
    -e 's/ wl15 wll vddp 0 puf_decoder/ wl15 vddp 0 puf_decoder/' \
    -e 's/^xpre clk rd_en eq hold_bl hold_blb /xpre clk rd_en eq /' \
    -e 's/^xwp .* puf_periphery_wires$/xwp pch ftg vddc vddp xpre.pg xpre.clr xdec.rd xdec.eqb 0 puf_periphery_wires/' "$circuit"
if grep -q "wll\|hold_bl hold_blb bl0" "$circuit"; then
    echo "the copy's resolve circuit still holds a screening net" >&2
    exit 1
fi

# RUNS
# signoff sim exits non-zero on the loop gain row, which is out of reach; a run that wrote
# no responses fails in the comparison instead.
for side in with without; do
    root=.
    [ "$side" = without ] && root=$out/without
    ( cd "$root" && signoff sim signoff/puf.toml resolve --corner tt --samples "$samples" -j 6 \
        --out "$here/$out/runs_$side" ) > "$out/$side.log" 2>&1
done

python3 scripts/normal_mode_doc.py --with "$out/runs_with" --without "$out/runs_without" --samples "$samples" \
    --out doc/normal_mode.md --run "make normal-mode on $tree, against the periphery of commit $base"
