#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq/bench}
mkdir -p "$out"

iverilog -g2012 -s seq_bench -o "$out/seq_bench.vvp" benches/seq_bench.sv rtl/wake_seq.sv
vvp -n "$out/seq_bench.vvp"
