#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must be set}"
root=$(pwd)
work=$root/build/flow
netlist=$root/build/hoylen_sar.v
cores=2
orfs="make --no-print-directory -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=$cores"

# ORFS is handed the netlist that the benches simulate, so it must be built from the current rtl
for source in rtl/hoylen_sar.sv rtl/synth.ys; do
  if [ ! -f "$netlist" ] || [ "$root/$source" -nt "$netlist" ]; then
    echo "flow: build/hoylen_sar.v is missing or older than $source, run make netlists"
    exit 1
  fi
done

# every run starts from an empty work tree
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! $orfs finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: ORFS failed, log in build/flow/flow.log"
  exit 1
fi
seconds=$(($(date +%s) - start))

results=$work/results/ihp-sg13g2/hoylen_sar/base
if ! cmp -s "$netlist" "$results/1_2_yosys.v"; then
  echo "flow: ORFS did not start from build/hoylen_sar.v"
  exit 1
fi

# each corner alone, with the liberty that the flow had for it
for corner in slow fast; do
  library=$($orfs print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed -n 's/^[A-Z_]*: *//p')
  test -n "$library"
  RESULTS=$results LIBERTY=$library SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
    tail -n 20 "sta_$corner.log"
    echo "flow: OpenSTA failed at the $corner corner"
    exit 1
  }
done

# the routed netlist, with the flow's buffers and clock tree, through the logic bench
python3 "$root/benches/logic.py" --netlist "$results/6_final.v" --name routed --out "$work/logic" > logic_routed.log 2>&1 || {
  tail -n 20 logic_routed.log
  echo "flow: the logic bench could not run on the routed netlist"
  exit 1
}

python3 "$root/flow/figures.py" "$work"
echo "flow: ORFS took $seconds s on $cores threads"
