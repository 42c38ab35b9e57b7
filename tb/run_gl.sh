#!/bin/sh
# Runs one of the sequencer's Icarus benches (seq_tb, seq_reset, seq_glitch) on the stock flow's routed netlist
# with the layout's delays: builds it with make (the flow itself when the RTL or the flow's files
# are newer than its netlist), runs it, prints what it prints. Fails when the build or the run
# fails, or when Icarus reports any SDF message, since a delay file only partly read leaves the
# netlist partly at zero delay.
set -eu
b=${1:?usage: tb/run_gl.sh seq_tb|seq_reset|seq_glitch}
make -s "build/tb/${b}_gl.vvp"
log=${SIGNOFF_DIR:-build/tb}/${b}_gl.run.log
vvp -n "build/tb/${b}_gl.vvp" > "$log" 2>&1 || { cat "$log"; exit 1; }
cat "$log"
if grep -q "SDF" "$log"; then
    echo "run_gl: Icarus did not read the whole SDF" >&2
    exit 1
fi
