#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=build/logic

fail() {
  echo "logic: FAIL: $*" >&2
  exit 1
}

# SYNTHESIS AND FLAT NETLIST
mkdir -p "$work"
if ! make rtl cosim >"$work/make.log" 2>&1; then
  tail -n 20 "$work/make.log" >&2
  fail "make rtl cosim stopped, see $work/make.log"
fi

# The clock gate's model comes from the whole-circuit wrapper, for the RTL and the netlist alike.
declare -A design=(
  [rtl]="rtl/stage_fsm.sv"
  [netlist]="build/stage_fsm_flat.v"
)
declare -A sources=(
  [stage_fsm_tb]="tb/stage_fsm_tb.sv tb/stage_reference.sv"
  [stage_fsm_reset_tb]="tb/stage_fsm_reset_tb.sv"
)

total=0
for top in stage_fsm_tb stage_fsm_reset_tb; do
  for view in rtl netlist; do
    name=${top}_$view
    # shellcheck disable=SC2086
    if ! iverilog -g2012 -s "$top" -o "$work/$name.vvp" ${sources[$top]} "${design[$view]}" \
        benches/stage_fsm_cosim.v >"$work/$name.compile.log" 2>&1; then
      cat "$work/$name.compile.log" >&2
      fail "$name does not compile"
    fi

    if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
      tail -n 20 "$work/$name.log" >&2
      fail "$name stopped, see $work/$name.log"
    fi

    # Exactly one count line, printed only once every case has run.
    lines=$(grep -cE '^failures = [0-9]+$' "$work/$name.log" || true)
    [[ $lines == 1 ]] || fail "$name printed $lines count lines, see $work/$name.log"
    count=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$work/$name.log")

    echo "$top on the $view: $count failures ($work/$name.log)"
    grep '^FAIL' "$work/$name.log" | head -n 10 || true
    total=$((total + count))
  done
done

echo "failures = $total"
