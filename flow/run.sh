#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  stock flow on pyramp_ctrl, then violations and slack
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then work="$SIGNOFF_DIR/flow"; else work=build/flow; fi
work=$(realpath -m "$work")
results=$work/results/sky130hd/pyramp_ctrl/base
logs=$work/logs/sky130hd/pyramp_ctrl/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The flow takes no notice of a changed configuration, so every run starts in
# an empty folder.
rm -rf "$work"
mkdir -p "$work"

# The last match of a pattern in a file, which must be a number
number() {
    local value
    value=$(sed -nE "s/$2/\1/p" "$1" | tail -1)
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: no figure for /$2/ in $1" >&2; exit 1; }
    echo "$value"
}

# Stock flow
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1 \
    || { echo "run.sh: the flow failed, see $work/flow.log" >&2; exit 1; }
seconds=$(( $(date +%s) - start ))

# Violations
# The router's count, its last antenna check and the final slew, load and
# fanout checks all count.
route=$(number "$logs/5_2_route.json" '.*"detailedroute__route__drc_errors": ([0-9]+).*')
antenna=$(number "$logs/5_2_route.json" '.*"detailedroute__antenna__violating__nets": ([0-9]+).*')
final=0
for check in max_slew max_cap max_fanout; do
    count=$(number "$logs/6_report.json" ".*\"finish__timing__drv__${check}\": ([0-9]+).*")
    final=$(( final + count ))
done

# Timing, one corner a session, with the libraries of config.mk
declare -A setup hold
# The slow library is slowest cold at 1.60 V, and the converter runs down to
# -40 C, so the slow corner is timed both hot and cold.
for corner in slow cold fast; do
    case $corner in
        slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        cold) lib=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    cat > "$work/timing_$corner.tcl" <<TCL
read_liberty $lib
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
TCL
    openroad -no_init -no_splash -threads 1 -exit "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { echo "run.sh: timing failed at the $corner corner, see $work/timing_$corner.log" >&2; exit 1; }
    setup[$corner]=$(number "$work/timing_$corner.log" '^worst slack max (-?[0-9.]+)$')
    hold[$corner]=$(number "$work/timing_$corner.log" '^worst slack min (-?[0-9.]+)$')
done

# Figures
worst() { printf '%s\n' "$@" | sort -g | head -1; }
cells=$(number "$logs/6_report.json" '.*"finish__design__instance__count__stdcell": ([0-9]+).*')
area=$(number "$logs/6_report.json" '.*"finish__design__instance__area__stdcell": ([0-9.]+).*')
echo "pyramp_ctrl: $cells cells, $area um2, flow $seconds s in $work"
for corner in slow cold fast; do
    echo "$corner corner: setup slack ${setup[$corner]} ns, hold slack ${hold[$corner]} ns"
done
echo "violations = $(( route + antenna + final ))"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[cold]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[cold]}" "${hold[fast]}")"
