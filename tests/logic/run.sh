#!/bin/sh
# usage: tests/logic/run.sh BENCH FIGURE
set -eu

bench=$1
figure=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# compile against the kit's cell models
# Icarus ignores their specify blocks and notes each one with "sorry", so those lines
# are dropped and the rest is shown only if the compile fails.
if ! iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" \
    "$root/tests/logic/$bench.sv" "$root/rtl/bist.sv" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$work/$bench.compile.log"; then
  grep -v 'sorry: ifnone' "$work/$bench.compile.log" >&2 || true
  echo "$bench: compile failed" >&2
  exit 1
fi

# run
if ! timeout 300 vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
  cat "$work/$bench.log" >&2
  echo "$bench: simulation failed" >&2
  exit 1
fi
grep -v '\$finish called' "$work/$bench.log" || true

if [ "$(grep -Ec "^$figure = [0-9]+\$" "$work/$bench.log")" != 1 ]; then
  echo "$bench: no single $figure line" >&2
  exit 1
fi
