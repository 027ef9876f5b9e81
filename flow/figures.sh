#!/bin/sh
# ------------------------------------------------------------------------------
# figures.sh    Slack, routing and antenna figures from flow metrics
# ------------------------------------------------------------------------------
set -eu

fail() {
  echo "cal_flow: $*" >&2
  exit 1
}

[ $# -eq 1 ] || fail "usage: figures.sh LOG_FOLDER"
logs=$1
report=$logs/6_report.json
route=$logs/5_2_route.json

# ---- Metric readers ----------------------------------------------------------
# A key must stand once in its file, except where the flow writes it at each
# check, and then the last line is the final check's.
metric() {
  [ -f "$1" ] || fail "no report $1"
  value=$(awk -v key="\"$2\":" -v lines="$3" '
    $1 == key { value = $2; sub(/,$/, "", value); count++ }
    END {
      if (count == 0 || (lines == "once" && count != 1)) exit 1
      print value
    }' "$1") || fail "no line $2, or more than one, in $1"
  printf '%s\n' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' \
    || fail "unparsed value '$value' of $2 in $1"
  echo "$value"
}

# STA's infinity means that no path was timed, so it is refused like a missing line.
slack() {
  value=$(metric "$report" "$1" once) || exit 1
  awk -v value="$value" 'BEGIN { exit !(value > -1e29 && value < 1e29) }' \
    || fail "$1 is $value, so no path was timed"
  echo "$value"
}

count() {
  value=$(metric "$route" "$1" "$2") || exit 1
  printf '%s\n' "$value" | grep -Eq '^[0-9]+$' || fail "unparsed count '$value' of $1"
  echo "$value"
}

# ---- Figures -----------------------------------------------------------------
# The finish metrics hold the worst slack over both corners. The route step
# checks antennas after each repair and once more at its end.
setup=$(slack finish__timing__setup__ws) || exit 1
hold=$(slack finish__timing__hold__ws) || exit 1
violations=$(count detailedroute__route__drc_errors once) || exit 1
antennas=$(count detailedroute__antenna__violating__nets last) || exit 1

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "antenna_violations = $antennas"
