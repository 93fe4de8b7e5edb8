#!/bin/bash
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$work" || exit 1

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

fail() {
  echo "logic.sh: $1" >&2
  exit 1
}

# one simulation into its log, failing on a crash or the cycle limit
simulate() {
  local log=$1
  shift
  vvp -n "$@" > "$log" 2>&1 || { tail -20 "$log" >&2; fail "$log: simulation failed"; }
  grep '^FAIL ' "$log"
}

# last value of a figure in a log, failing when it is missing
figure() {
  local log=$1 name=$2
  value=$(grep "^$name = [0-9][0-9]*\$" "$log" | tail -1 | sed 's/.* = //')
  [ -n "$value" ] || { tail -20 "$log" >&2; fail "$log: no $name"; }
}

# compile
iverilog -g2012 -o logic_tb.vvp "$root/benches/logic_tb.sv" "$root/sv/oveq_ctrl.sv" \
  "$root/sv/oveq_model.sv" || fail "logic_tb does not compile"
iverilog -g2012 -o reset_rtl.vvp "$root/benches/logic_reset_tb.sv" "$root/sv/oveq_ctrl.sv" \
  || fail "logic_reset_tb does not compile"

# synthesis to sky130hd cells for the gate-level reset test
yosys -q -l yosys.log -p "read_slang $root/sv/oveq_ctrl.sv --top oveq_ctrl;
  synth -top oveq_ctrl -flatten;
  dfflibmap -liberty $liberty -dont_use *lpflow*;
  abc -liberty $liberty -dont_use *lpflow*;
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
  opt_clean;
  write_verilog -noattr -noexpr oveq_ctrl_synth.v" > /dev/null || fail "synthesis failed"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o reset_gates.vvp "$cells/verilog/primitives.v" \
  "$cells/verilog/sky130_fd_sc_hd.v" oveq_ctrl_synth.v "$root/benches/logic_reset_tb.sv" \
  || fail "gate-level reset test does not compile"

simulate logic_main.log logic_tb.vvp
figure logic_main.log logic.failures
failures=$value

# slicer wake-up of 3 ms, which ends inside a counting window for most targets
simulate logic_late_wake.log logic_tb.vvp +late_wake +wake_s=3e-3
figure logic_late_wake.log logic.failures
failures=$((failures + value))

unknown=0
for level in rtl gates; do
  simulate reset_$level.log reset_$level.vvp
  figure reset_$level.log logic.failures
  failures=$((failures + value))
  figure reset_$level.log logic.unknown_outputs
  unknown=$((unknown + value))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
