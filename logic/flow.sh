#!/usr/bin/env bash
# Sequencer through OpenROAD-flow-scripts
set -euo pipefail
cd "$(dirname "$0")/.."

# check the flow and tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts (now '${FLOW_HOME:-unset}')" >&2
    exit 1
fi
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
cores=${NUM_CORES:-2}
[ "$cores" -le 2 ] || cores=2

# Clear an earlier run, so that no figure comes from stale results.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run the stock flow from synthesis to the final GDS
echo "running OpenROAD-flow-scripts in $work on $cores cores"
start=$(date +%s)
status=0
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish) > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "flow failed with status $status, log in $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"

# time the routed block at each corner alone
spef=$results/6_final.spef
[ -f "$spef" ] || spef=""
for corner in slow fast; do
    case $corner in
        slow) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "timing the routed block at the $corner corner"
    TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$spef \
        TIMING_SDC=logic/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit logic/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log"; echo "timing failed at $corner" >&2; exit 1; }
done

# Report the CPU time of every finished child, read from the shell's own user and system
# times of its children in /proc, because bash's times prints minutes and seconds.
read -r -a stat < /proc/$$/stat
echo "CPU time of the flow and timing: $(( (stat[15] + stat[16]) / $(getconf CLK_TCK) )) s"

# figures
python3 logic/figures.py flow "$work/sta_slow.log" "$work/sta_fast.log" "$reports/5_route_drc.rpt"
