#!/usr/bin/env bash
set -euo pipefail

case "${1:-}" in
  bench) top=regs_tb; figures="failures checks" ;;
  reset) top=regs_reset_tb; figures="unknown_outputs" ;;
  *) echo "usage: $0 bench|reset [folder]" >&2; exit 2 ;;
esac
folder="${2:-${SIGNOFF_DIR:-build/regs}}"
mkdir -p "$folder"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "$0: $tool is not on PATH" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$folder/$top.vvp" benches/$top.sv rtl/*.sv
vvp -n "$folder/$top.vvp" | tee "$folder/$top.log"

# no figure line, no result
for name in $figures; do
  if ! grep -Eq "^$name = [0-9]+$" "$folder/$top.log"; then
    echo "$0: $top printed no '$name = N'" >&2
    exit 1
  fi
done
