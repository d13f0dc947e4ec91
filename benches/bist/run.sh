#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh: Icarus benches of the March C- controller
# ------------------------------------------------------------------------------

set -eu

cd "$(dirname "$0")/../.."
folder=${SIGNOFF_DIR:-$(mktemp -d)}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
model=benches/bist/rt16x16_behav.sv

# Runs one bench and leaves its figure in $value. A log must hold the
# figure exactly once, or the bench did not finish.
simulate() {
  log=$folder/$1.log
  status=0
  vvp -n "$folder/$1.vvp" >"$log" 2>&1 || status=$?
  grep -v -E "^$2 = " "$log" || true
  if [ "$status" != 0 ]; then
    echo "vvp exited with $status in $1" >&2
    exit 1
  fi
  if [ "$(grep -c -E "^$2 = [0-9]+$" "$log" || true)" != 1 ]; then
    echo "$1 printed no single line of $2" >&2
    exit 1
  fi
  value=$(sed -n -E "s/^$2 = ([0-9]+)$/\1/p" "$log")
}

# ------------------------------------------------------------------------------
# RTL
# ------------------------------------------------------------------------------

iverilog -g2012 -s rt_bist_tb -o "$folder/bist.vvp" rtl/rt_bist.sv $model benches/bist/rt_bist_tb.sv
iverilog -g2012 -s rt_bist_reset_tb -o "$folder/reset.vvp" rtl/rt_bist.sv $model benches/bist/rt_bist_reset_tb.sv

simulate bist failures
failures=$value
simulate reset unknown_outputs
unknown_rtl=$value

# ------------------------------------------------------------------------------
# Gate netlist, reset test only
# ------------------------------------------------------------------------------

# Kit cells show an unknown that the RTL's if statements hide, so the reset
# test runs again on the synthesised netlist.
yosys -q -l "$folder/yosys.log" -p "read_slang rtl/rt_bist.sv; synth -top rt_bist; \
  dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
  write_verilog -noattr $folder/rt_bist_gates.v" >/dev/null
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s rt_bist_reset_tb -o "$folder/reset_gates.vvp" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" "$folder/rt_bist_gates.v" \
  $model benches/bist/rt_bist_reset_tb.sv

simulate reset_gates unknown_outputs
unknown_gates=$value

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A bit unknown in both netlists counts twice.
echo "unknown output bits: $unknown_rtl in RTL, $unknown_gates in gates"
echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_gates))"
