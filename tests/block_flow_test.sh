#!/usr/bin/env bash
# Cases of the block flow on small floorplans
set -uo pipefail
cd "$(dirname "$0")/.."

# tools and views
missing=0
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "block_flow: $tool is not installed" >&2; missing=1; }
done
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null \
    || { echo "block_flow: ${PYTHON_EXE:-python3} has no klayout module (set PYTHON_EXE)" >&2; missing=1; }
[ -f "${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef" ] \
    || { echo "block_flow: the ihp-sg13g2 technology LEF is missing under PDK_ROOT" >&2; missing=1; }
for view in block/parity3/config.mk block/parity3/parity3.v build/gds/inv_1_hv.gds build/gds/tap_hv.gds \
    build/gds/xx2_hv.gds build/gds/fa18_hv.gds; do
    [ -f "$view" ] || { echo "block_flow: $view is missing (run make all)" >&2; missing=1; }
done
[ "$missing" = 0 ] || { echo "block_flow: cannot run, so the cases fail" >&2; exit 1; }

root=build/block_tests
passed=0
failed=0

miss() {
    failed=$((failed + 1))
    echo "block_flow case '$1': $2"
}

# Runs the flow of one config into its own folder, and prints its exit status.
run_flow() {
    local name=$1 config=$2
    rm -rf "$root/$name"
    mkdir -p "$root/$name"
    make --no-print-directory -f block/flow/flow.mk DESIGN_CONFIG="$config" RESULTS_DIR="$root/$name" \
        THREADS=2 block >"$root/$name/flow.out" 2>&1
    echo $?
}

# Routed to a GDS with no TritonRoute violation, its rows whole and its Metal4 straps on the tracks.
expect_routed() {
    local name=$1 config=$2 core=$3
    local dir=$root/$name status
    status=$(run_flow "$name" "$config")
    if [ "$status" != 0 ]; then
        miss "$name" "the flow stopped with status $status (see $dir/flow.out)"
        return
    fi
    if [ ! -s "$dir/6_final.gds" ]; then
        miss "$name" "no 6_final.gds"
        return
    fi
    local log=$dir/pnr.log
    # The kit's technology LEF gives DRT-0349, and nothing else may warn.
    local warning
    warning=$(grep -E '\[(ERROR|WARNING) ' "$log" | grep -v 'WARNING DRT-0349' | head -1)
    if [ -n "$warning" ]; then
        miss "$name" "$warning"
        return
    fi
    local last
    last=$(grep 'DRT-0199' "$log" | tail -1 | sed -E 's/.*= ([0-9]+)\..*/\1/')
    if [ "$last" != 0 ] || [ -s "$dir/5_route_drc.rpt" ]; then
        miss "$name" "TritonRoute left ${last:-an unknown number of} violations"
        return
    fi
    if ! grep -qxF "$core" "$log"; then
        miss "$name" "expected '$core', the log says '$(grep '^core ' "$log")'"
        return
    fi
    local corner
    for corner in typ slow; do
        if [ ! -e "$dir/limits_$corner.pass" ] || ! grep -q "^limits $corner: [0-9]* driver pins, no violation$" "$dir/limits_$corner.log"; then
            miss "$name" "the limits at $corner did not pass (see $dir/limits_$corner.log)"
            return
        fi
    done

    # One VSS and one VDD strap at least, each centred on a Metal4 track inside the core.
    local straps
    straps=$(awk '
        /^UNITS DISTANCE MICRONS/ { units = $4 }
        /^ROW / { if (x0 == "" || $4 < x0) x0 = $4; end = $4 + $8 * $12; if (end > x1) x1 = end }
        /^TRACKS X .* LAYER Metal4 ;/ { start = $3; step = $7 }
        /^SPECIALNETS/ { special = 1 }
        /^END SPECIALNETS/ { special = 0 }
        special && /^    - / { net = $2 }
        special && /Metal4 [0-9]+ \+ SHAPE STRIPE/ {
            if (step == "") { bad = " no Metal4 tracks"; next }
            match($0, /STRIPE \( [0-9-]+ /); x = substr($0, RSTART + 9, RLENGTH - 10) + 0
            count[net]++
            if ((x - start) % step != 0 || x <= x0 || x >= x1) bad = bad sprintf(" %s at %.2f um", net, x / units)
        }
        END { printf "%d %d%s", count["VSS"], count["VDD"], (bad == "" ? "" : " off:" bad) }
    ' "$dir/6_final.def")
    if ! [[ $straps =~ ^[1-9][0-9]*\ [1-9][0-9]*$ ]]; then
        miss "$name" "Metal4 straps (VSS count, VDD count): ${straps:-none read}"
        return
    fi
    passed=$((passed + 1))
    echo "block_flow case '$name': routed, $core, Metal4 straps (VSS VDD) $straps"
}

# Stopped by the grid check before initialize_floorplan, with every expected fault line and no other.
expect_stopped() {
    local name=$1 config=$2
    shift 2
    local dir=$root/$name status
    status=$(run_flow "$name" "$config")
    local out=$dir/flow.out
    if [ "$status" = 0 ]; then
        miss "$name" "the flow ran through"
        return
    fi
    if [ ! -s "$dir/1_synth.v" ]; then
        miss "$name" "the flow stopped before OpenROAD (see $out)"
        return
    fi
    local line
    for line in "$@"; do
        if ! grep -qxF "floorplan grid: $line" "$out"; then
            miss "$name" "no line 'floorplan grid: $line' (see $out)"
            return
        fi
    done
    local faults
    faults=$(grep '^floorplan grid: ' "$out" | grep -cvF 'fault(s) in DIE_AREA or CORE_AREA')
    if [ "$faults" != $# ] || ! grep -qF "floorplan grid: $# fault(s) in DIE_AREA or CORE_AREA, stopped before the floorplan" "$out"; then
        miss "$name" "expected $# fault(s), the check reported $faults (see $out)"
        return
    fi
    if grep -E '\[(INFO IFP-0001|WARNING IFP-0028)\]' "$dir/pnr.log" >/dev/null || [ -e "$dir/6_final.odb" ]; then
        miss "$name" "a floorplan was made"
        return
    fi
    passed=$((passed + 1))
    echo "block_flow case '$name': stopped, $# fault(s)"
}

# Routed, and then stopped by the limit check at one corner with the expected lines.
expect_limit_failure() {
    local name=$1 config=$2 corner=$3
    shift 3
    local dir=$root/$name status
    status=$(run_flow "$name" "$config")
    local out=$dir/flow.out
    if [ "$status" = 0 ]; then
        miss "$name" "the flow ran through"
        return
    fi
    if [ ! -s "$dir/6_final.gds" ] || [ ! -s "$dir/6_final.spef" ]; then
        miss "$name" "the flow stopped before the limit check (see $out)"
        return
    fi
    if [ -e "$dir/limits_$corner.pass" ]; then
        miss "$name" "the limits at $corner passed"
        return
    fi
    local line
    for line in "$@"; do
        if ! grep -qF "$line" "$out"; then
            miss "$name" "no line '$line' (see $out)"
            return
        fi
    done
    passed=$((passed + 1))
    echo "block_flow case '$name': stopped by the limits at $corner"
}

expect_routed parity3 block/parity3/config.mk "core 14.40 x 15.12 um in 3 rows"
expect_routed parity3_shifted tests/block/parity3_shifted.mk "core 14.40 x 15.12 um in 3 rows"
expect_stopped parity3_origin_x tests/block/parity3_origin_x.mk \
    "CORE_AREA origin x = 5.280 um is not a multiple of the HvSite width 0.960 um, so initialize_floorplan would snap it (IFP-0028)"
expect_stopped parity3_origin_y tests/block/parity3_origin_y.mk \
    "CORE_AREA origin y = 5.460 um is not a multiple of the HvSite height 5.040 um, so initialize_floorplan would snap it (IFP-0028) and lose a row"
expect_stopped parity3_die_x tests/block/parity3_die_x.mk \
    "CORE_AREA origin x = 4.800 um is off the x tracks of Metal1, Metal2, Metal3, Metal4 (pitch 0.480 um from the die origin)" \
    "CORE_AREA far edge x = 19.200 um is off the x tracks of Metal1, Metal2, Metal3, Metal4 (pitch 0.480 um from the die origin)"
expect_stopped parity3_height tests/block/parity3_height.mk \
    "CORE_AREA height 14.280 um is not a whole number of rows (5.040 um)"

expect_limit_failure parity3_over_limit tests/block/parity3_over_limit.mk typ \
    "limits typ: max capacitance of P, driven by restore1/Y: 0.27" \
    "limits typ: 1 violation(s), see $root/parity3_over_limit/limits_typ.rpt"
expect_limit_failure parity3_truncated_lib tests/block/parity3_truncated_lib.mk slow \
    "limits typ: 9 driver pins, no violation" "[ERROR STA-0164] tests/block/truncated.lib line 5, syntax error"

echo "block_flow: $passed passed, $failed failed"
[ "$failed" = 0 ] && [ "$passed" = 8 ]
