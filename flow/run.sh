#!/usr/bin/env bash
# lucentblock_logic through the stock flow for sky130hd, then its routed timing, violations and power
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ $# -eq 1 ] || fail "usage: flow/run.sh OUTPUT_FOLDER"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "$1")
design=$root/flow/designs/sky130hd/lucentblock_logic

for tool in make yosys openroad klayout iverilog vvp python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME does not name the flow's folder"
[ -d "${PDK_ROOT:-}" ] || fail "PDK_ROOT does not name the kit's folder"
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
drc_deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

rm -rf "$out/orfs"
mkdir -p "$out"
start=$SECONDS

# Stock flow, synthesis to GDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$out/orfs" NUM_CORES=2 \
    > "$out/flow.log" 2>&1 || fail "the flow stopped, see $out/flow.log"
results=$out/orfs/results/sky130hd/lucentblock_logic/base
reports=$out/orfs/reports/sky130hd/lucentblock_logic/base
logs=$out/orfs/logs/sky130hd/lucentblock_logic/base
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

export FLOW_RESULTS=$results SDC=$design/constraint.sdc REPORT_DIR=$out
openroad_run() {
    local script=$root/flow/$1 log=$2
    shift 2
    env "$@" openroad -no_init -no_splash -threads 2 -exit "$script" > "$log" 2>&1 \
        || fail "$(basename "$script") failed, see $log"
}

# Routed timing, one corner at a time
openroad_run timing.tcl "$out/timing_slow.log" CORNER=slow LIBERTY="$libraries/sky130_fd_sc_hd__ss_100C_1v60.lib"
openroad_run timing.tcl "$out/timing_fast.log" CORNER=fast LIBERTY="$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib"

openroad_run antennas.tcl "$out/antennas.log"

# The kit's front-end rules, which the flow's own check leaves out (npc.2 beside conb_1)
klayout -b -r "$drc_deck" -rd input="$results/6_final.gds" -rd top_cell=lucentblock_logic \
    -rd report="$out/feol_drc.lyrdb" -rd feol=1 -rd thr=1 > "$out/feol_drc.log" 2>&1 \
    || fail "the kit's DRC failed, see $out/feol_drc.log"

# Activity of the routed netlist, with flip-flops and latches switching 1 ns after their clock
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/activity.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/activity_tb.sv" \
    > "$out/activity_build.log" 2>&1 || fail "the netlist does not compile, see $out/activity_build.log"
for window in active sleep; do
    vvp -n "$out/activity.vvp" +window=$window +vcd="$out/$window.vcd" > "$out/activity_$window.log" 2>&1 \
        || fail "the $window run of the netlist failed, see $out/activity_$window.log"
    openroad_run power.tcl "$out/power_$window.log" WINDOW=$window VCD="$out/$window.vcd" \
        LIBERTY="$libraries/sky130_fd_sc_hd__tt_025C_1v80.lib"
done

cd "$root"
python3 -m measure.flow \
    --timing slow="$out/timing_slow.log" --timing fast="$out/timing_fast.log" \
    --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
    --antennas "$out/antennas.log" --feol-drc "$out/feol_drc.lyrdb" \
    --active "$out/power_active.log" --sleep "$out/power_sleep.log" \
    || fail "the reports could not be read"
echo "flow: $(( SECONDS - start )) s" >&2
