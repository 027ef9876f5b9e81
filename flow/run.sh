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
# The finish metrics hold the worst slack over both corners. STA's infinity
# there means that no path was timed, so it is refused like a missing line.
logs=$work/logs/sky130hd/misfit_cal/base

metric() {
  [ -f "$1" ] || fail "no report $1"
  value=$(awk -v key="\"$2\":" '
    $1 == key { value = $2; sub(/,$/, "", value); print value; count++ }
    END       { exit count != 1 }' "$1") || fail "no single line $2 in $1"
  printf '%s\n' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' \
    || fail "unparsed value '$value' of $2 in $1"
  echo "$value"
}

slack() {
  value=$(metric "$logs/6_report.json" "$1") || exit 1
  awk -v value="$value" 'BEGIN { exit !(value > -1e29 && value < 1e29) }' \
    || fail "$1 is $value, so no path was timed"
  echo "$value"
}

setup=$(slack finish__timing__setup__ws) || exit 1
hold=$(slack finish__timing__hold__ws) || exit 1
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || exit 1
case $violations in
  *[!0-9]*) fail "unparsed violation count '$violations'" ;;
esac

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
