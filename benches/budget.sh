#!/usr/bin/env bash
# Wall times of the build, the sign-off run and one transient a corner, for the CI budget.
set -euo pipefail
cd "$(dirname "$0")/.."

out=$PWD/build/budget
rm -rf "$out"
mkdir -p "$out"
seconds() {
    if ! /usr/bin/time -f %e -o "$out/time" "$@" >"$out/last.log" 2>&1; then
        echo "budget: '$*' failed, see $out/last.log" >&2
        exit 1
    fi
    cat "$out/time"
}

# cold release build, in a target folder of its own
cargo_build=$(CARGO_TARGET_DIR=$out/target seconds cargo build --release --locked)

rm -rf build/gds build/lef
make_all=$(seconds make all)

signoff_run=$(seconds signoff run signoff/hvadders.toml)
signoff extract signoff/hvadders.toml inv_1_hv >/dev/null

declare -A transient session
for corner in typ:mos_tt:3.3:25 slow:mos_ss:3.0:125; do
    IFS=: read -r name section vdd temp <<<"$corner"
    run=$out/tran_$name
    mkdir -p "$run"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
    cp benches/inv_1_tran.sp benches/inv_1_tran10.sp build/extracted/inv_1_hv.spice "$run/"
    printf '.lib cornerMOShv.lib %s\n.param vdd=%s\n.temp %s\n' "$section" "$vdd" "$temp" >"$run/corner.inc"
    transient[$name]=$(cd "$run" && PDK=ihp-sg13g2 seconds ngspice -b inv_1_tran.sp)
    grep -E '^(tphl|tplh) ' "$out/last.log" | sed "s/^/$name /"
    [ "$(grep -cE '^(tphl|tplh) ' "$out/last.log")" = 2 ] || { echo "budget: a delay of the $name transient is missing" >&2; exit 1; }
    session[$name]=$(cd "$run" && PDK=ihp-sg13g2 seconds ngspice -b inv_1_tran10.sp)
    [ "$(grep -c '^tphl ' "$out/last.log")" = 10 ] || { echo "budget: the $name session did not run ten transients" >&2; exit 1; }
done

printf 'cores %s\n' "$(nproc)"
printf 'cargo build --release: %s s\n' "$cargo_build"
printf 'make (cells and LEF): %s s\n' "$make_all"
printf 'signoff run (whole): %s s\n' "$signoff_run"
printf 'ngspice transient, typ: %s s\n' "${transient[typ]}"
printf 'ngspice transient, slow: %s s\n' "${transient[slow]}"
printf 'ten transients in one session, typ: %s s\n' "${session[typ]}"
printf 'ten transients in one session, slow: %s s\n' "${session[slow]}"
