#!/usr/bin/env bash
set -euo pipefail

stage=${1:-synth}
shift || true

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BLOCK_OUT:-$root/build/block}
kit=${PDK_ROOT:?PDK_ROOT must point at the kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell
flow=${FLOW_HOME:?FLOW_HOME must point at the flow}

case $stage in
  synth) odb=$out/1_synth.odb; sdc=$out/1_synth.sdc; spef= ;;
  final) odb=$out/6_final.odb; sdc=$out/6_final.sdc; spef=$out/6_final.spef ;;
  *) echo "unknown stage $stage (synth or final)" >&2; exit 2 ;;
esac
for file in "$odb" "$sdc" $spef; do
  [ -f "$file" ] || { echo "missing $file, run make -C block first" >&2; exit 2; }
done

work=$out/sim/$stage
mkdir -p "$work"

# NETLIST AND DELAYS
SIM_LIBS="$flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib $root/lib/sudyn_typ_1p20V_25C.lib" \
SIM_ODB=$odb SIM_SDC=$sdc SIM_SPEF=$spef \
SIM_NETLIST=$work/tag_match.v SIM_SDF=$work/tag_match.full.sdf \
  openroad -no_init -no_splash -exit "$root/block/sim/export.tcl" > "$work/export.log" 2>&1 \
  || { tail -20 "$work/export.log" >&2; exit 1; }
python3 "$root/block/sim/icarus_sdf.py" "$work/tag_match.full.sdf" "$work/tag_match.sdf"

# SIMULATION
iverilog -g2012 -gspecify -s tb_tag_match -o "$work/tb.vvp" \
  "$root/block/sim/tb_tag_match.v" "$kit/verilog/sg13g2_udp.v" "$kit/verilog/sg13g2_stdcell.v" \
  "$root"/verilog/sudyn_*.v "$work/tag_match.v" 2> "$work/compile.log" \
  || { cat "$work/compile.log" >&2; exit 1; }

cd "$work"
vvp -n tb.vvp +sdf="$work/tag_match.sdf" "$@" 2>&1 | tee sim.log
if grep -q "^SDF" sim.log; then
  echo "the SDF was not fully annotated" >&2
  exit 1
fi
grep -qx PASS sim.log
