#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Calibration logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -eu

fail() {
  echo "cal_flow: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ]   || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ]    || fail "PDK_ROOT is not set"

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# ---- Scratch folder ----------------------------------------------------------
# ABC hangs on a long TMPDIR, so the flow gets a short one of its own.
scratch=$(mktemp -d /tmp/cal.XXXXXX)
trap 'rm -rf "$scratch"' EXIT INT TERM

# ---- Tie cell padding --------------------------------------------------------
cat > "$work/conb_padding.tcl" <<'TCL'
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
TCL

# ---- Flow --------------------------------------------------------------------
if ! (cd "$work" && TMPDIR="$scratch" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        >"$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# ---- Figures -----------------------------------------------------------------
figures=$(sh "$root/flow/figures.sh" "$work/logs/sky130hd/misfit_cal/base") || exit 1
echo "$figures"
