#!/bin/sh
# Usage: flow/run.sh WORK_DIR [MAKE_VARIABLE=VALUE ...]
set -eu

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK_DIR [MAKE_VARIABLE=VALUE ...]" >&2
    exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# stock flow, every result under the work folder. The flow's own make must not join the job
# server of a make that runs signoff (make check -j): its stages then raced each other, and
# make stopped with "No rule to make target 2_1_floorplan.sdc" after writing that file.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$@" finish

# final timing, one Liberty corner a session
results="$work/results/sky130hd/march_controller/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
    case $corner in
        slow) lib="$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
        fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    BIST_ODB="$results/6_final.odb" BIST_SPEF="$results/6_final.spef" \
    BIST_LIB="$lib" BIST_SDC_FILE="$flow_dir/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$flow_dir/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
            tail -n 20 "$work/timing_$corner.log" >&2
            exit 1
        }
done
