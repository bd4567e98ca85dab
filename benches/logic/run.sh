#!/usr/bin/env bash
# The sequencer's logic benches (rows logic_bench and logic_reset): compiles rtl/rasqfe_seq.sv with
# each bench in Icarus and prints `failures = N` and `unknown_outputs = N`. Exits non-zero, printing
# neither, when a compile or a run fails or a bench prints no count.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
iverilog -g2012 -Wall -I "$root/benches/logic" -o "$work/seq_tb.vvp" "$root/rtl/rasqfe_seq.sv" "$root/benches/logic/seq_tb.sv"
iverilog -g2012 -Wall -I "$root/benches/logic" -o "$work/seq_reset_tb.vvp" "$root/rtl/rasqfe_seq.sv" "$root/benches/logic/seq_reset_tb.sv"
timeout 300 vvp -n "$work/seq_tb.vvp" +seed=1 > "$work/seq_tb.log"
timeout 300 vvp -n "$work/seq_reset_tb.vvp" > "$work/seq_reset_tb.log"
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/seq_tb.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/seq_reset_tb.log")
if [ -z "$f" ] || [ -z "$u" ]; then
  echo "logic: a bench printed no count (see $work)" >&2
  exit 1
fi
echo "failures = $f"
echo "unknown_outputs = $u"
