#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Icarus bench and reset test of misfit_cal
# ------------------------------------------------------------------------------
set -eu

fail() {
  echo "cal_logic: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
command -v iverilog >/dev/null 2>&1 || fail "iverilog is not installed"
command -v vvp >/dev/null 2>&1      || fail "vvp is not installed"

bench=benches/cal_logic
mkdir -p "$SIGNOFF_DIR"

# ---- Compile and run ---------------------------------------------------------
simulate() {
  name=$1
  rm -f "$SIGNOFF_DIR/$name.vvp" "$SIGNOFF_DIR/$name.log"
  if ! iverilog -g2012 -o "$SIGNOFF_DIR/$name.vvp" rtl/misfit_cal.sv "$bench/$name.sv" \
        >"$SIGNOFF_DIR/$name.compile.log" 2>&1; then
    cat "$SIGNOFF_DIR/$name.compile.log" >&2
    fail "$name does not compile"
  fi
  if ! vvp -n "$SIGNOFF_DIR/$name.vvp" >"$SIGNOFF_DIR/$name.log" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR/$name.log" >&2
    fail "$name failed in vvp, see $SIGNOFF_DIR/$name.log"
  fi
}

simulate misfit_cal_tb
simulate misfit_cal_reset_tb

# ---- Figures -----------------------------------------------------------------
# Both logs are read before anything is printed, so a bad one prints no figure.
bench_lines=$(awk -v figure=failures -v exact=1 -f "$bench/summary.awk" \
                "$SIGNOFF_DIR/misfit_cal_tb.log") \
  || fail "no valid summary in $SIGNOFF_DIR/misfit_cal_tb.log"
reset_lines=$(awk -v figure=unknown_outputs -f "$bench/summary.awk" \
                "$SIGNOFF_DIR/misfit_cal_reset_tb.log") \
  || fail "no valid summary in $SIGNOFF_DIR/misfit_cal_reset_tb.log"

printf '%s\n%s\n' "$bench_lines" "$reset_lines"
