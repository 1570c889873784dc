#!/bin/sh
# Timing of the routed logic one corner a session, each with its own Liberty and openrcx rules.
set -e
here=$(cd "$(dirname "$0")" && pwd)
results=$FLOW_WORK/results/sky130hd/adc_logic/base
out=$FLOW_WORK/corners
mkdir -p "$out"

RESULTS=$results OUT=$out openroad -no_init -no_splash -exit "$here/extract.tcl" > "$out/extract.log"

lib=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min typical:tt_025C_1v80:nom; do
    name=${corner%%:*}
    rest=${corner#*:}
    LIBERTY=$lib/sky130_fd_sc_hd__${rest%%:*}.lib NETLIST=$results/6_final.v SPEF=$out/${rest#*:}.spef \
    SDC=$here/constraint.sdc sta -no_init -no_splash -exit "$here/corner.tcl" > "$out/$name.log"
done
