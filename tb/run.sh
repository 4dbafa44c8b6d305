#!/bin/sh
# Runs the kw_cal logic benches with Icarus (iverilog -g2012) from the project root.
#   tb/run.sh tb     self-checking bench against the tuning curves in tests/cases
#   tb/run.sh reset  reset test: every output known after reset
# Exits non-zero when a bench cannot build, does not finish, or reports a failure.
set -eu
cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"
which=${1:-tb}
case "$which" in
  tb)    top=kw_cal_tb;       key='failures = ' ;;
  reset) top=kw_cal_reset_tb; key='unknown_outputs = ' ;;
  *) echo "usage: tb/run.sh tb|reset" >&2; exit 2 ;;
esac
iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" rtl/kw_cal.sv "tb/$top.sv"
vvp -n "$out/$top.vvp" +cases=tests/cases | tee "$out/$top.log"
n=$(sed -n "s/^$key\([0-9][0-9]*\)\$/\1/p" "$out/$top.log")
if [ -z "$n" ]; then echo "$top: no '$key' line" >&2; exit 1; fi
[ "$n" -eq 0 ]
