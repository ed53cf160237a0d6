#!/usr/bin/env bash
# The SET filter through buffer removal and repair, with and without block/protect_filter.tcl
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/protect_probe/run-$(date +%Y%m%d-%H%M%S)
liberty=$root/build/liberty/cleat_dense_tt.lib
protect=$root/block/protect_filter.tcl

usage() {
    echo "usage: protect_filter_probe.sh [--work DIR] [--liberty FILE] [--script TCL]" >&2
    exit 2
}
fail() {
    echo "protect_filter_probe: $*" >&2
    exit 2
}

while [ $# -gt 0 ]; do
    case $1 in
        --work) [ $# -ge 2 ] || usage; work=$2; shift 2 ;;
        --liberty) [ $# -ge 2 ] || usage; liberty=$2; shift 2 ;;
        --script) [ $# -ge 2 ] || usage; protect=$2; shift 2 ;;
        *) usage ;;
    esac
done

# inputs
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"
command -v openroad > /dev/null || fail "openroad is not on PATH"
tech_lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set_rc=$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl
netlist=$root/scripts/protect_filter_probe.v
for need in "$tech_lef" "$set_rc" "$netlist" "$protect" "$liberty" \
        "$root/build/lef/cleat_dense_site.lef" "$root/build/lef/cleat_clkfilt_2.lef"; do
    [ -f "$need" ] || fail "$need is missing"
done
liberty=$(realpath "$liberty")
protect=$(realpath "$protect")

if [ -e "$work" ] && [ -n "$(ls -A "$work" 2>/dev/null)" ]; then
    fail "$work is not empty; name a new folder with --work"
fi
mkdir -p "$work" || fail "cannot make $work"
work=$(realpath "$work")

# what the Liberty says of the filter, read from the file itself
attributes=$(awk '/^ *cell *\(/ { inside = ($0 ~ /cell *\( *cleat_clkfilt_2 *\)/) }
    inside && /^ *(dont_touch|dont_use) *:/ { gsub(/[ ;]/, ""); printf "%s ", $0 }' "$liberty")
{
    echo "commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)"
    echo "liberty $liberty"
    echo "liberty_sha256 $(sha256sum "$liberty" | cut -c1-16)"
    attributes=${attributes% }
    echo "liberty_filter_attributes ${attributes:-none}"
    echo "script $protect"
    echo "openroad $(openroad -version 2>/dev/null | head -1)"
} > "$work/inputs.txt"

# one openroad run per case; a case that stops early or leaves no report is an error
start=$(date +%s)
status=0
for case in protected control; do
    if [ $case = protected ]; then script=$protect; else script=none; fi
    CLEAT_PROBE_TECH_LEF=$tech_lef CLEAT_PROBE_LEF_DIR=$root/build/lef \
        CLEAT_PROBE_LIBERTY=$liberty CLEAT_PROBE_NETLIST=$netlist CLEAT_PROBE_SETRC=$set_rc \
        CLEAT_PROBE_PROTECT=$script CLEAT_PROBE_REPORT=$work/$case.txt \
        openroad -no_init -no_splash -exit "$root/scripts/protect_filter_probe.tcl" \
        > "$work/$case.log" 2>&1
    rc=$?
    if [ $rc -ne 0 ] || ! grep -qx done "$work/$case.txt" 2>/dev/null; then
        tail -20 "$work/$case.log" >&2
        echo "protect_filter_probe: the $case run failed (openroad exit $rc); see $work/$case.log" >&2
        status=2
    fi
done
seconds=$(( $(date +%s) - start ))
[ $status -eq 0 ] || exit $status

# summary
cat "$work/inputs.txt"
for case in protected control; do
    echo "== $case ($( [ $case = protected ] && echo "with $(basename "$protect")" || echo "without it"))"
    grep -E '^(liberty_dont_use|netlist|filter|open_supplies|step|masters) ' "$work/$case.txt"
    grep -E '^protect_filter:' "$work/$case.log"
done
echo "time ${seconds} s for both runs"

# verdict on the protected case
report=$work/protected.txt
verdict=0
if ! grep -q '^netlist .* filters [^-]' "$report"; then
    echo "protect_filter_probe: the netlist has no cleat_clkfilt_2, so nothing was probed" >&2
    exit 2
fi
if ! grep -q '^protect_filter: set dont_touch on ' "$work/protected.log"; then
    echo "FAIL: $(basename "$protect") did not report the instances it protected"
    verdict=1
fi
if grep -q '^filter .* dont_touch 0' "$report"; then
    echo "FAIL: a filter instance was left without dont_touch"
    verdict=1
fi
if ! grep -qx 'open_supplies 0' "$report"; then
    echo "FAIL: a filter instance has a supply pin that is not joined"
    verdict=1
fi
if grep -Eq '^step .* lost [^-]' "$report"; then
    echo "FAIL: with the script a filter instance was removed or replaced"
    verdict=1
fi
if grep -Eq '^step .* new [^-]' "$report"; then
    echo "FAIL: with the script a new cleat_clkfilt_2 was inserted"
    verdict=1
fi

# the control is recorded, never judged
control=$work/control.txt
lost_at=$(awk '$1 == "step" && $8 != "-" { print $2; exit }' "$control")
new_at=$(awk '$1 == "step" && $10 != "-" { print $2; exit }' "$control")
if [ -n "$lost_at" ]; then lost_text="removed at $lost_at"; else lost_text="kept through every step"; fi
if [ -n "$new_at" ]; then new_text="new cleat_clkfilt_2 inserted at $new_at"; else new_text="none inserted"; fi
echo "control: filter $lost_text, $new_text"

if [ $verdict -eq 0 ]; then
    echo "PASS: with $(basename "$protect") every filter was kept and none was inserted ($work)"
fi
exit $verdict
