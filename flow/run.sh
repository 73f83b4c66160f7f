#!/usr/bin/env bash
# Takes trim_sar through the kit's stock OpenROAD flow and prints slack and routing figures as name = number.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$here/../build/flow
export GIBCTS_FLOW=$here TMPDIR=/tmp
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "the flow failed; see build/flow/flow.log"; exit 1; }

results=$work/results/ihp-sg13g2/trim_sar/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIB=$lib ODB=$results/6_final.odb SDC=$results/6_final.sdc SPEF=$results/6_final.spef CORNER=$corner \
    openroad -no_init -exit "$here/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -20 "$work/slack_$corner.log"; echo "timing at $corner failed"; exit 1; }
done
python3 "$here/figures.py" "$work"
