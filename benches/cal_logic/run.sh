#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Icarus bench and gate-level reset test of misfit_cal
# ------------------------------------------------------------------------------
set -eu

fail() {
  echo "cal_logic: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ]   || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ]    || fail "PDK_ROOT is not set"
command -v iverilog >/dev/null 2>&1 || fail "iverilog is not installed"
command -v vvp >/dev/null 2>&1      || fail "vvp is not installed"

root=$(pwd)
bench=benches/cal_logic
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for model in primitives.v sky130_fd_sc_hd.v; do
  [ -f "$models/$model" ] || fail "no cell model $models/$model"
done
mkdir -p "$SIGNOFF_DIR"

# ---- Compile and run ---------------------------------------------------------
simulate() {
  name=$1
  shift
  rm -f "$SIGNOFF_DIR/$name.vvp" "$SIGNOFF_DIR/$name.log"
  if ! iverilog -g2012 -o "$SIGNOFF_DIR/$name.vvp" "$@" "$bench/$name.sv" \
        >"$SIGNOFF_DIR/$name.compile.log" 2>&1; then
    cat "$SIGNOFF_DIR/$name.compile.log" >&2
    fail "$name does not compile"
  fi
  if ! vvp -n "$SIGNOFF_DIR/$name.vvp" >"$SIGNOFF_DIR/$name.log" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR/$name.log" >&2
    fail "$name failed in vvp, see $SIGNOFF_DIR/$name.log"
  fi
}

simulate misfit_cal_tb rtl/misfit_cal.sv

# ---- Gate-level netlist ------------------------------------------------------
# The stock flow's own synthesis step, run afresh in this bench's folder. ABC
# hangs on a long TMPDIR, so Yosys gets a short one of its own.
work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"
scratch=$(mktemp -d /tmp/cal.XXXXXX)
trap 'rm -rf "$scratch"' EXIT INT TERM

if ! (cd "$work" && TMPDIR="$scratch" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 synth \
        >"$work/synth.log" 2>&1); then
  tail -n 30 "$work/synth.log" >&2
  fail "synthesis failed, see $work/synth.log"
fi
netlist=$work/results/sky130hd/misfit_cal/base/1_2_yosys.v
grep -q '^module misfit_cal *(' "$netlist" 2>/dev/null || fail "no misfit_cal in $netlist"

# The cell models are read in their functional form with a unit delay, which
# keeps every flop's output still at the clock edge where the test samples it.
simulate misfit_cal_reset_tb -DFUNCTIONAL -DUNIT_DELAY=#1 \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist"

# ---- Figures -----------------------------------------------------------------
# Both logs are read before anything is printed, so a bad one prints no figure.
bench_lines=$(awk -v figure=failures -v exact=1 -f "$bench/summary.awk" \
                "$SIGNOFF_DIR/misfit_cal_tb.log") \
  || fail "no valid summary in $SIGNOFF_DIR/misfit_cal_tb.log"
reset_lines=$(awk -v figure=unknown_outputs -f "$bench/summary.awk" \
                "$SIGNOFF_DIR/misfit_cal_reset_tb.log") \
  || fail "no valid summary in $SIGNOFF_DIR/misfit_cal_reset_tb.log"

printf '%s\n%s\n' "$bench_lines" "$reset_lines"
