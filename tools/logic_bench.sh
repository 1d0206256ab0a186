#!/bin/sh
# usage: logic_bench.sh OUTDIR
# A count of failed checks is a result, not an error: only a failed compile,
# a failed run or a missing count exits non-zero.

out=${1:?usage: logic_bench.sh OUTDIR}
mkdir -p "$out" || exit 1

iverilog -g2012 -Wall -o "$out/trim_reg_tb.vvp" \
  rtl/trim_reg.sv model/ondquad_model.sv benches/trim_reg_tb.sv || exit 1

vvp -n "$out/trim_reg_tb.vvp" > "$out/trim_reg_tb.log"
status=$?
cat "$out/trim_reg_tb.log"
if [ $status -ne 0 ]; then
  echo "logic_bench: vvp exited with $status" >&2
  exit 1
fi
if ! grep -q '^failures = [0-9][0-9]*$' "$out/trim_reg_tb.log"; then
  echo "logic_bench: the bench ended without its failure count" >&2
  exit 1
fi
