#!/bin/sh
# gl_seq through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk), then its
# routed figures: DRC violations of the detailed router plus antenna violations of the final
# database, and the worst setup and hold slack over the slow and fast corners with the 5% derate
# (flow/sta.tcl on 6_final.odb with extracted parasitics). Prints exactly three lines,
#   violations = N    setup_slack_ns = X    hold_slack_ns = X
# and nothing of them, with a non-zero exit, when a step fails or a report is missing or unread.
# Works in $SIGNOFF_DIR when signoff runs it, otherwise in build/flow; the flow's own output is
# in flow.log there.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
: "${FLOW_HOME:?flow/run.sh: FLOW_HOME (OpenROAD-flow-scripts' flow folder) is not set}"
: "${PDK_ROOT:?flow/run.sh: PDK_ROOT is not set}"
export TMPDIR=/tmp                      # yosys-abc's scratch files

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# One or two threads: the machine is shared.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

mkdir -p "$WORK"
cd "$WORK"
rm -rf logs objects reports results sta flow.log     # every run starts from the RTL
ORFS="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$ROOT/flow/config.mk NUM_CORES=$cores"
$ORFS >flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the stock flow failed (see $WORK/flow.log)"; }

RESULTS=results/sky130hd/gl_seq/base
REPORTS=reports/sky130hd/gl_seq/base
[ -f $RESULTS/6_final.odb ] || fail "no $RESULTS/6_final.odb"
# The detailed router writes its report after its last pass, empty when nothing is left.
[ -f $REPORTS/5_route_drc.rpt ] || fail "no $REPORTS/5_route_drc.rpt"
drc=$(grep -c 'violation type:' $REPORTS/5_route_drc.rpt || true)

# One openroad session a corner: Liberty and OpenRCX rules as sign-off pairs them.
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
RCX=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
mkdir -p sta
for corner in slow fast; do
  case $corner in
    slow) lib=${LIB}__ss_100C_1v60.lib; rc=max ;;
    fast) lib=${LIB}__ff_n40C_1v95.lib; rc=min ;;
  esac
  GL_ODB=$RESULTS/6_final.odb GL_LIB=$lib GL_RCX=$RCX.$rc.calibre GL_SDC=$ROOT/flow/gl_seq.sdc \
    GL_SPEF=sta/$corner.spef openroad -no_init -no_splash -exit -threads 1 "$ROOT/flow/sta.tcl" \
    >sta/$corner.log 2>&1 || { tail -n 30 sta/$corner.log >&2; fail "timing at $corner failed (see $WORK/sta/$corner.log)"; }
done

# The value after "gl_seq: WHAT" in a corner's log, which must be one plain number.
figure() {
  value=$(awk -v what="$2" '$1 == "gl_seq:" && $2 == what { print $3 }' "sta/$1.log")
  echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$' || fail "no $2 figure in sta/$1.log (read '$value')"
  echo "$value"
}
setup_slow=$(figure slow setup); setup_fast=$(figure fast setup)
hold_slow=$(figure slow hold); hold_fast=$(figure fast hold)
antennas_slow=$(figure slow antennas); antennas_fast=$(figure fast antennas)
echo "$drc" | grep -Eq '^[0-9]+$' || fail "unread violation count '$drc'"
echo "flow/run.sh: setup slow $setup_slow fast $setup_fast, hold slow $hold_slow fast $hold_fast ns;" \
  "routed DRC $drc, antennas $antennas_slow" >&2

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "violations = $((drc + antennas_slow))"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
