#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# schematics.sh  PNG of each leaf schematic, for the datasheet
# ----------------------------------------------------------------------------
# usage: tools/schematics.sh OUTDIR CELL...
# xschem prints the sheet as SVG with no display, framed on the extent of its
# wires, devices and texts; rsvg-convert turns it into a PNG, as wide as
# 2000 px allows under 150 kB.
set -euo pipefail
out=$1; shift
mkdir -p "$out" "$HOME/.xschem"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for cell in "$@"; do
    sch=xschem/$cell.sch
    # extent: wire ends, device origins, text origins, with a margin
    read -r x1 y1 x2 y2 < <(awk '
        /^N / { xs[++n] = $2; ys[n] = $3; xs[++n] = $4; ys[n] = $5 }
        /^C / { xs[++n] = $3; ys[n] = $4 }
        /^T / { if (match($0, /} -?[0-9.]+ -?[0-9.]+ /)) {
                    split(substr($0, RSTART + 2, RLENGTH - 3), p, " ")
                    xs[++n] = p[1]; ys[n] = p[2] } }
        END { if (!n) exit 1
              a = xs[1]; b = ys[1]; c = xs[1]; d = ys[1]
              for (i = 1; i <= n; i++) {
                  if (xs[i] < a) a = xs[i]; if (xs[i] > c) c = xs[i]
                  if (ys[i] < b) b = ys[i]; if (ys[i] > d) d = ys[i] }
              printf "%d %d %d %d\n", a - 150, b - 100, c + 450, d + 150 }' "$sch")
    printf 'xschem print svg %s %d %d %d %d %d %d\nexit\n' \
        "$work/$cell.svg" $((x2 - x1)) $((y2 - y1)) "$x1" "$y1" "$x2" "$y2" > "$work/$cell.tcl"
    (cd xschem && xschem -q -x --rcfile "$rc" \
        --tcl 'set dark_colorscheme 0; set undo_type memory' \
        --script "$work/$cell.tcl" "$cell.sch" < /dev/null > "$work/$cell.log" 2>&1)
    [ -s "$work/$cell.svg" ] || { echo "error: xschem wrote no SVG for $cell"; cat "$work/$cell.log"; exit 1; }
    # the widest picture, from 2000 px down, that stays under 150 kB
    for width in 2000 1800 1600 1400 1200 1000; do
        rsvg-convert -b white -w $width "$work/$cell.svg" -o "$out/$cell.png"
        [ "$(stat -c %s "$out/$cell.png")" -lt 150000 ] && break
    done
    [ "$(stat -c %s "$out/$cell.png")" -lt 150000 ] || { echo "error: $out/$cell.png is over 150 kB"; exit 1; }
    echo "$out/$cell.png"
done
