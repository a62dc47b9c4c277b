#!/usr/bin/env bash
# make test: unit tests, freshness of generated files, layout, the LEF's pins, guard-ring cases, the generator on the first cut's sizes, sign-off, ring wiring, the bench solver, the static noise case and the disabled state
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests
times=build/tests/times.txt
: > "$times"
passed=0
failed=0

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: pass ($((SECONDS - start)) s)"
    else
        failed=$((failed + 1))
        echo "== $name: FAIL ($((SECONDS - start)) s)"
    fi
    echo "$name $((SECONDS - start))" >> "$times"
}

fresh() {
    local committed=$1 built=$2
    if cmp -s "$committed" "$built"; then
        return 0
    fi
    echo "$committed differs from a fresh build; run make and commit it"
    diff "$committed" "$built" | head -20
    return 1
}

netlist=blocks/ro_steal5/netlist/schematic/ro_steal5.sky130.spice

step unit tclsh tests/all.tcl
step netlist-fresh sh -c "bin/enaros render --kit sky130 --style stealing --sizes blocks/ro_steal5/sizes.sky130.tcl --out build/tests/ro_steal5.sky130.spice && cmp $netlist build/tests/ro_steal5.sky130.spice"
# the study blocks' and the reference's netlists, which make studies signs off
step study-netlists-fresh sh -c "bin/enaros render --kit sky130 --style inverter --sizes blocks/ro_inv5/sizes.sky130.tcl --out build/tests/ro_inv5.sky130.spice && \
    cmp blocks/ro_inv5/netlist/schematic/ro_inv5.sky130.spice build/tests/ro_inv5.sky130.spice && \
    bin/enaros render --kit sky130 --style starved --sizes blocks/ro_starved5/sizes.sky130.tcl --out build/tests/ro_starved5.sky130.spice && \
    cmp blocks/ro_starved5/netlist/schematic/ro_starved5.sky130.spice build/tests/ro_starved5.sky130.spice && \
    bin/enaros render --kit sky130 --style stealing --sizes blocks/ro_steal5/sizes.reference.sky130.tcl --out build/tests/ro_steal5_reference.sky130.spice && \
    cmp blocks/ro_steal5/netlist/schematic/ro_steal5_reference.sky130.spice build/tests/ro_steal5_reference.sky130.spice"
step startup-fresh sh -c "tclsh benches/startup.tcl $netlist build/tests/startup.spice && cmp benches/startup.spice build/tests/startup.spice"
step layout make layout
step lef-pins make -s check-lef-pins
step guard-ring make guard-ring-cases
step generator make -s generator-first-cut
step signoff signoff run signoff/ro_steal5_sky130.toml
step wiring make -s wiring
step solver tclsh enaros/check_solver.tcl build/signoff/ro_steal5_sky130/spec osc startup window
# the static noise case at the noise step that the jitter bench used at tt
jitter=build/signoff/ro_steal5_sky130/spec/jitter/tt
step noise-static sh -c "step=\$(sed -n 's/^noise_step_ps = //p' $jitter/command.log) && test -n \"\$step\" && \
    bin/enaros noise-static --header $jitter/header.spice --schematic $netlist --cell ro_steal5 --step-ps \$step --dir build/tests/noise_static"
step disabled tclsh enaros/check_disabled.tcl signoff/ro_steal5_sky130.toml $netlist \
    build/signoff/ro_steal5_sky130/spec/startup build/tests/disabled

echo
cat "$times"
echo "make test: $passed passed, $failed failed" | tee build/tests/summary.txt
[ "$failed" -eq 0 ]
