#!/usr/bin/env bash
# Sequencer timing run
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/timing
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

# Cells kept out of synthesis
# The first four are the stock flow's own list. The delay cells are for hold
# repair and would otherwise be used as slow buffers.
dont_use="sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 sg13g2_dlygate*"

fail() {
    echo "time_sequencer: $*" >&2
    exit 1
}

# Check the tools and inputs
for tool in yosys sta; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$liberty" ] || fail "slow Liberty not found at $liberty"
[ -f "$root/rtl/sequencer.sv" ] || fail "rtl/sequencer.sv not found"
mkdir -p "$work"

dont_use_args=""
for cell in $dont_use; do
    dont_use_args="$dont_use_args -dont_use $cell"
done

# Synthesise to the standard cells
# ABC gets the stock flow's driver and load (6 fF) and the 1 ns period.
echo "time_sequencer: synthesising rtl/sequencer.sv"
cat > "$work/abc.constr" <<EOF
set_driving_cell sg13g2_buf_4
set_load 6.0
EOF
cat > "$work/synth.ys" <<EOF
read_liberty -lib $liberty
read_slang $root/rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $liberty $dont_use_args
abc -liberty $liberty -constr $work/abc.constr -D 1000 $dont_use_args
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
rename -wire -suffix _reg
check -assert
tee -o $work/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $work/sequencer.v
EOF

# Keep TMPDIR short, because abc stalls under a long one
TMPDIR=/tmp yosys -q -l "$work/synth.log" "$work/synth.ys" >/dev/null \
    || fail "yosys failed, see build/timing/synth.log"

cells=$(awk '/ cells$/ && !found { print $1; found = 1 }' "$work/cells.txt")
flops=$(awk '/sg13g2_dfrbpq_1$/ && !found { print $1; found = 1 }' "$work/cells.txt")
[ -n "$cells" ] || fail "no cell count in build/timing/cells.txt"
echo "time_sequencer: $cells cells, ${flops:-0} flip-flops"

# Time the netlist
echo "time_sequencer: timing at 1 ns with a 5% derate"
cat > "$work/timing.tcl" <<EOF
read_liberty $liberty
read_verilog $work/sequencer.v
link_design sequencer
create_clock -name clock -period 1.0 [get_ports clock]
set_clock_uncertainty 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay 0.2 -clock clock [delete_from_list [all_inputs] [get_ports clock]]
set_load 0.005 [all_outputs]
report_checks -path_delay max -group_path_count 1 -sort_by_slack -fields {slew cap fanout net} -digits 3
report_checks -path_delay max -path_group asynchronous -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
EOF
sta -no_init -no_splash -exit "$work/timing.tcl" > "$work/timing.log" 2>&1 \
    || fail "sta failed, see build/timing/timing.log"

# Summarise the worst setup path
setup=$(awk '/^worst slack max / { print $4; exit }' "$work/timing.log")
hold=$(awk '/^worst slack min / { print $4; exit }' "$work/timing.log")
start=$(awk '/^Startpoint:/ { print $2; exit }' "$work/timing.log")
end=$(awk '/^Endpoint:/ { print $2; exit }' "$work/timing.log")
recovery=$(awk '/recovery check/ { found = 1 } found && /slack \(/ { print $1; exit }' \
    "$work/timing.log")
[ -n "$setup" ] && [ -n "$hold" ] && [ -n "$start" ] && [ -n "$end" ] \
    || fail "could not read the slack from build/timing/timing.log"

awk '/^Startpoint:/,/slack \(/' "$work/timing.log" | awk 'NR <= 40'
echo "worst_setup_slack_ns = $setup"
echo "worst_recovery_slack_ns = ${recovery:-none}"
echo "worst_hold_slack_ns = $hold"
echo "worst_path = $start -> $end"
echo "cells = $cells"

# Fail on a negative slack
awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s >= 0 && h >= 0) }' \
    || fail "negative slack"
echo "time_sequencer: done"
