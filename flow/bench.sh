#!/bin/sh
# lna_seq through the stock ORFS flow, timed at the slow and fast corners
set -eu

if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "error: SIGNOFF_DIR is not set" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ -z "${PDK_ROOT:-}" ]; then
  echo "error: FLOW_HOME and PDK_ROOT must be set" >&2
  exit 1
fi
for tool in yosys openroad make python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
out=$(cd "$SIGNOFF_DIR" && pwd)
work=$out/work
results=$work/results/ihp-sg13g2/lna_seq/base
libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TMPDIR=/tmp

# Run the flow from a clean work folder
rm -rf "$work"
echo "flow: ORFS into $work (log flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "error: the ORFS flow failed (flow.log)" >&2
  exit 1
fi
echo "flow: done"

# Time the routed design, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner (sta_$corner.log)"
  if ! LNA_SEQ_LIB=$lib LNA_SEQ_ODB=$results/6_final.odb LNA_SEQ_SPEF=$results/6_final.spef \
      LNA_SEQ_SDC=$root/flow/constraint.sdc \
      openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log" >&2
    echo "error: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

# Read the router's metrics and both timing logs
python3 -m tabwakelna.flow "$out"
