#!/usr/bin/env bash
# Cases for tests/lef_read.sh: clean views pass, and each broken input fails.
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
expect() {
    local want=$1 name=$2
    shift 2
    if bash tests/lef_read.sh "$@" >/dev/null 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "lef_read case '$name': expected $want, got $got"
    fi
}

expect pass "committed views" lef/site.lef lef/inv_1_hv.lef lef/tap_hv.lef
expect fail "class glued to its semicolon" tests/cases/site_class_glued.lef
expect fail "macro before its site" lef/inv_1_hv.lef lef/site.lef
expect fail "missing file" lef/site.lef lef/no_such_cell.lef
expect fail "truncated macro" lef/site.lef tests/cases/truncated.lef
expect fail "no file at all"

echo "lef_read: $passed passed, $failed failed"
[ "$failed" = 0 ]
