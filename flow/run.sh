#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "run.sh: $*" >&2; exit 1; }

# TOOLS AND KIT
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set; it must name the OpenROAD flow's folder (the one with its Makefile)"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME ($FLOW_HOME) holds no Makefile of the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; it must name the folder that holds the sky130A kit"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

run=$(realpath -m "${1:-build/seqflow/flow}")
plot=${2:-}
if [ -e "$run" ] && [ ! -e "$run/.seqflow" ] && [ -n "$(ls -A "$run")" ]; then
  fail "$run is neither empty nor a folder of this flow; refusing to clear it"
fi
rm -rf "$run"
mkdir -p "$run"
touch "$run/.seqflow"

# Two cores are plenty for this block, and CI runs other benches beside it.
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/sequencer/config.mk" WORK_HOME="$run"
      NUM_CORES="${NUM_CORES:-2}")
setting() { "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }

# STOCK FLOW
start=$(date +%s)
if ! "${flow[@]}" finish >"$run/flow.log" 2>&1; then
  tail -30 "$run/flow.log" >&2
  fail "the flow failed; its log is $run/flow.log"
fi
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.spef" ] || fail "the flow left no 6_final.odb or 6_final.spef"

# TIMING AT EACH CORNER
# One corner's Liberty a session, so that no clock latency mixes the two corners.
for corner in slow fast; do
  libraries=$(setting "${corner^^}_LIB_FILES")
  [ -n "$libraries" ] || fail "the flow's configuration names no ${corner^^}_LIB_FILES"
  rm -f "$reports/sta_$corner.rpt"
  SEQFLOW_LIB="$libraries" SEQFLOW_RESULTS="$results" SEQFLOW_SDC="$PWD/flow/sequencer/constraint.sdc" \
    SEQFLOW_REPORT="$reports/sta_$corner.rpt" \
    openroad -exit -no_init -no_splash -threads 1 flow/sequencer/sta.tcl >"$run/sta_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed; its log is $run/sta_$corner.log"
done
echo "flow wall time: $(( $(date +%s) - start )) s ($run)"

# LAYOUT PICTURE
if [ -n "$plot" ]; then
  picture="$reports/final_all.webp.png"
  [ -s "$picture" ] || fail "the flow wrote no final picture ($picture)"
  build/venv/bin/python - "$picture" "$plot" <<'PYTHON' || fail "cannot write $plot"
import sys
from PIL import Image

image = Image.open(sys.argv[1]).convert("RGB")
image.thumbnail((720, 720))
image.quantize(colors=64).save(sys.argv[2], optimize=True)
PYTHON
  echo "layout picture: $plot"
fi
