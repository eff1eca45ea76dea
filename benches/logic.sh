#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "logic: iverilog is not installed" >&2; exit 1; }
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
[ -f "$cells/sg13g2_stdcell.v" ] || { echo "logic: no sg13g2 standard-cell models under $cells" >&2; exit 1; }

work=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
mkdir -p "$work"

run() {
  local name=$1
  shift

  # the kit's cell models print a warning for each timing path that Icarus leaves out
  if ! iverilog -g2012 -o "$work/$name.vvp" -s testsel_tb benches/logic/testsel_tb.sv "$@" 2> "$work/$name.compile.log"; then
    grep -v "sorry: ifnone" "$work/$name.compile.log" >&2
    echo "logic: the $name testbench does not compile" >&2
    exit 1
  fi
  vvp -n "$work/$name.vvp" > "$work/$name.log"
  grep -q "^failures = [0-9][0-9]*$" "$work/$name.log" && grep -q "^unknown_outputs = [0-9][0-9]*$" "$work/$name.log" || {
    cat "$work/$name.log" >&2
    echo "logic: the $name testbench ended without its figures" >&2
    exit 1
  }
  echo "$name:"
  grep -v '\$finish called' "$work/$name.log"
}

# RTL, then the flow's netlist on the kit's cell models
run rtl rtl/testsel.sv
run gates flow/testsel_final.v "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
