#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh
# Builds and runs the sequencer testbenches in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
params=$root/tb/lna_model_tt.par

[ -f "$params" ] || { echo "error: $params is missing"; exit 1; }
mkdir -p "$work"
cd "$work"

# Build
iverilog -g2012 -o lna_seq_tb.vvp \
    "$root/tb/lna_seq_tb.sv" "$root/rtl/lna_seq.sv" "$root/model/lna_model.sv"
iverilog -g2012 -o lna_seq_reset_tb.vvp \
    "$root/tb/lna_seq_reset_tb.sv" "$root/rtl/lna_seq.sv"

# Run
vvp -n lna_seq_tb.vvp +lna_params="$params" > lna_seq_tb.log
vvp -n lna_seq_reset_tb.vvp > lna_seq_reset_tb.log
cat lna_seq_tb.log lna_seq_reset_tb.log

# Figures
status=0
for figure in failures:lna_seq_tb.log unknown_outputs:lna_seq_reset_tb.log; do
    name=${figure%%:*}
    log=${figure#*:}
    if [ "$(grep -cE "^$name = [0-9]+$" "$log")" != 1 ]; then
        echo "error: $log holds no single line '$name = N'"
        status=1
    fi
done
exit $status
