#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh: OpenROAD flow of rt_bist and its sign-off figures
# ------------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build=${SIGNOFF_DIR:-$root/build/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR=/tmp

# Other simulations share the machine.
cores=$(nproc)
if [ "$cores" -gt 4 ]; then
  cores=4
fi

mkdir -p "$build"
build=$(cd "$build" && pwd)
work=$build/orfs
flow_log=$build/flow.log
results=$work/results/sky130hd/rt_bist/base
reports=$work/reports/sky130hd/rt_bist/base

# Flow
# make runs in the build folder, so the flow's stray files stay out of the
# repository and out of FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && /usr/bin/time -v -o "$build/flow_time.log" \
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES="$cores" finish) >"$flow_log" 2>&1; then
  echo "run.sh: flow failed, see $flow_log" >&2
  tail -n 30 "$flow_log" >&2
  exit 1
fi
grep -E 'Elapsed \(wall|User time|System time' "$build/flow_time.log" >&2 || true

# Figures
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
measure_log=$build/measure.log
if ! BIST_RESULTS_DIR=$results BIST_REPORTS_DIR=$reports \
     BIST_SDC_FILE=$root/flow/constraint.sdc \
     BIST_SLOW_LIB=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
     BIST_FAST_LIB=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
     openroad -no_init -no_splash -exit "$root/flow/measure.tcl" >"$measure_log" 2>&1; then
  echo "run.sh: measurement failed, see $measure_log" >&2
  tail -n 30 "$measure_log" >&2
  exit 1
fi

number='-?[0-9]+(\.[0-9]+)?'
setup=$(sed -n 's/^figure setup_slack //p' "$measure_log")
hold=$(sed -n 's/^figure hold_slack //p' "$measure_log")
violations=$(sed -n 's/^figure violations //p' "$measure_log")
for value in "$setup" "$hold" "$violations"; do
  if ! printf '%s\n' "$value" | grep -Eqx -e "$number"; then
    echo "run.sh: unreadable figure '$value' in $measure_log" >&2
    exit 1
  fi
done

echo "setup_slack = $setup"
echo "hold_slack = $hold"
echo "violations = $violations"
