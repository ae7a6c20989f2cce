#!/bin/bash
# kedge_ctrl through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), then its figures:
#   slack_slow_ns, slack_fast_ns  worst of setup and hold on the routed block, one Liberty corner
#                                 loaded at a time, 5% derate (flow/sta.tcl)
#   violations                    the detailed router's DRC count and the antenna violations
#                                 (flow/figures.py, from the flow's logs and reports)
#   gate_unknown_outputs          the reset test (tb/kedge_reset_tb.sv) on the routed netlist with
#                                 the kit's cell models (zero delay; their specify blocks, which
#                                 Icarus cannot read, cut from a run-time copy here)
# Runs in $SIGNOFF_DIR (or the folder given as $1), never among the repository's sources. Exits non-zero when
# the flow fails or a figure cannot be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set and no folder was given}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
# the repository's build/ (never committed) holds the sign-off's run folders; elsewhere in the
# repository the flow's files would mix with the sources
case "$work/" in "$root"/build/*) ;; "$root"/*) echo "flow: refusing to run in the repository's sources (outside build/)" >&2; exit 2;; esac
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp   # yosys-abc hangs under a long TMPDIR
cd "$work"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KEDGE_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1 \
    || { tail -40 flow.log >&2; echo "flow: the ORFS run failed (flow.log)" >&2; exit 1; }
echo "flow: ORFS finished in $((SECONDS - start)) s" >&2
res=$work/results/ihp-sg13g2/kedge_ctrl/base
for corner in slow fast; do
    KEDGE_ROOT="$root" CORNER=$corner ODB=$res/6_final.odb SPEF=$res/6_final.spef \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -20 "sta_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sed '/^\s*specify/,/^\s*endspecify/d; s/delayed_\([A-Za-z_0-9]*\)/\1/g' "$cells/sg13g2_stdcell.v" \
    > sg13g2_stdcell_nospecify.v
iverilog -g2012 -o reset_gl.vvp -s kedge_reset_tb "$root/tb/kedge_reset_tb.sv" "$res/6_final.v" \
    sg13g2_stdcell_nospecify.v "$cells/sg13g2_udp.v" > reset_gl.log 2>&1 \
    && vvp -n reset_gl.vvp >> reset_gl.log 2>&1 \
    || { tail -20 reset_gl.log >&2; echo "flow: the reset test of the routed netlist failed" >&2; exit 1; }
python3 "$root/flow/figures.py" "$work"
