#!/usr/bin/env bash
# OpenROAD reads the kit's technology LEF and then each LEF given. Any warning or error, a
# missing file, or a macro that is not created fails the check.
set -euo pipefail

[ $# -gt 0 ] || { echo "lef_read: no LEF given" >&2; exit 2; }
tech=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
command -v openroad >/dev/null || { echo "lef_read: openroad is not installed" >&2; exit 1; }

script=$(mktemp --suffix=.tcl)
trap 'rm -f "$script"' EXIT
echo "read_lef $tech" >"$script"
for lef in "$@"; do
    [ -f "$lef" ] || { echo "lef_read: $lef is missing" >&2; exit 1; }
    echo "read_lef $lef" >>"$script"
done

if ! log=$(openroad -exit -no_init "$script" 2>&1); then
    echo "$log" >&2
    echo "lef_read: openroad stopped" >&2
    exit 1
fi
if grep -E 'WARNING|ERROR' <<<"$log" >&2; then
    echo "lef_read: openroad reported the lines above" >&2
    exit 1
fi

# each file's macros must all be created
for lef in "$@"; do
    expected=$(grep -c '^MACRO ' "$lef" || true)
    [ "$expected" = 0 ] && continue
    created=$(grep -F "LEF file: $lef, created" <<<"$log" | sed -E 's/.*created ([0-9]+) library cells.*/\1/')
    if [ "$created" != "$expected" ]; then
        echo "lef_read: $lef has $expected macros, openroad created ${created:-none}" >&2
        exit 1
    fi
done
echo "lef_read: $# LEF files read cleanly"
