#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq/reset}
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

make --no-print-directory build/synth/wake_seq.v > "$out/make.log"

# both views are named wake_seq, so the netlist's module is renamed to sit beside the RTL
sed 's/^module wake_seq(/module wake_seq_cells(/' build/synth/wake_seq.v > "$out/wake_seq_cells.v"
if [ "$(grep -c '^module wake_seq_cells(' "$out/wake_seq_cells.v")" != 1 ]; then
  echo "seq_reset: build/synth/wake_seq.v holds no single module wake_seq" >&2
  exit 1
fi

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_reset -o "$out/seq_reset.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
  rtl/wake_seq.sv "$out/wake_seq_cells.v" benches/seq_reset.sv
vvp -n "$out/seq_reset.vvp"
