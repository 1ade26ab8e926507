#!/usr/bin/env bash
# OpenSTA and Yosys read each Liberty file given, Icarus and Yosys each Verilog model. Any warning
# or error, a missing tool or file, or a cell that a reader does not create fails the check.
set -euo pipefail

[ $# -gt 0 ] || { echo "liberty_read: no file given" >&2; exit 2; }
for tool in sta yosys iverilog; do
    command -v "$tool" >/dev/null || { echo "liberty_read: $tool is not installed" >&2; exit 1; }
done

libs=()
models=()
for file in "$@"; do
    [ -f "$file" ] || { echo "liberty_read: $file is missing" >&2; exit 1; }
    case $file in
        *.lib) libs+=("$file") ;;
        *.v) models+=("$file") ;;
        *) echo "liberty_read: $file is neither Liberty (.lib) nor Verilog (.v)" >&2; exit 1 ;;
    esac
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0
complain() {
    echo "liberty_read: $*" >&2
    failed=1
}

# shown lines that are warnings or errors, for any reader
complaints() {
    grep -iE '(^|[: ])(warning|error)\b' "$1" || true
}

# Liberty
for lib in "${libs[@]}"; do
    expected=$(grep -cE '^\s*cell\s*\(' "$lib" || true)

    printf 'read_liberty {%s}\nputs "CELLS [llength [get_lib_cells */*]]"\n' "$lib" >"$work/read.tcl"
    if ! sta -no_init -no_splash -exit "$work/read.tcl" >"$work/sta.log" 2>&1; then
        cat "$work/sta.log" >&2
        complain "OpenSTA stopped on $lib"
    elif [ -n "$(complaints "$work/sta.log")" ]; then
        complaints "$work/sta.log" >&2
        complain "OpenSTA reported the lines above on $lib"
    elif ! grep -qx "CELLS $expected" "$work/sta.log"; then
        complain "$lib has $expected cells, OpenSTA read $(grep -o 'CELLS .*' "$work/sta.log" || echo none)"
    fi

    if ! yosys -p "read_liberty -lib $lib" >"$work/yosys.log" 2>&1; then
        complaints "$work/yosys.log" >&2
        complain "Yosys stopped on $lib"
    elif [ -n "$(complaints "$work/yosys.log")" ]; then
        complaints "$work/yosys.log" >&2
        complain "Yosys reported the lines above on $lib"
    elif ! grep -qx "Imported $expected cell types from liberty file." "$work/yosys.log"; then
        complain "$lib has $expected cells, Yosys read $(grep -o 'Imported [0-9]*' "$work/yosys.log" || echo none)"
    fi
done

# Verilog
for model in "${models[@]}"; do
    if ! iverilog -Wall -gspecify -o "$work/model.vvp" "$model" >"$work/iverilog.log" 2>&1; then
        cat "$work/iverilog.log" >&2
        complain "Icarus stopped on $model"
    elif [ -s "$work/iverilog.log" ]; then
        cat "$work/iverilog.log" >&2
        complain "Icarus reported the lines above on $model"
    fi

    if ! yosys -p "read_verilog $model" >"$work/yosys.log" 2>&1; then
        complaints "$work/yosys.log" >&2
        complain "Yosys stopped on $model"
    elif [ -n "$(complaints "$work/yosys.log")" ]; then
        complaints "$work/yosys.log" >&2
        complain "Yosys reported the lines above on $model"
    fi
done

[ "$failed" = 0 ] || exit 1
echo "liberty_read: ${#libs[@]} Liberty and ${#models[@]} Verilog files read cleanly"
