# ==============================================================================
# porci_conv.sdc   Clocks, crossings and port budgets of porci_conv
# ==============================================================================

current_design porci_conv

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period 100.0
set osc_period 20.0
set osc_high   1.0

# clk at the top of its 1 to 10 MHz range
create_clock -name clk -period $clk_period [get_ports clk]

# A shorted monitored block drives the copy to its limit near 250 uA at the
# fast corner, which the oscillator turns into about 27 MHz (37 ns). OSC is
# timed at 50 MHz to leave nearly a factor of 2 above that. OSC is a pulse of
# about 1.2 ns from the oscillator's one-shot (typical, schematic), so its
# high phase is taken as 1 ns.
create_clock -name osc -period $osc_period -waveform [list 0 $osc_high] [get_ports osc]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# clk and OSC are unrelated. With -allow_paths OpenSTA still times the paths
# between the groups, so the Gray bus keeps the bound below. Without it the
# groups would remove that bound as well.
set_clock_groups -asynchronous -allow_paths -name osc_clk_async \
    -group [get_clocks clk] -group [get_clocks osc]

# CDC-GRAY is the only path from OSC to clk. Each bit's delay into the first
# synchroniser stage stays within one OSC period, which bounds the skew
# between bits, so a clk edge never samples two Gray bits in transition.
# OpenSTA has no bus-skew check, so the bound is a max-delay on every bit.
# It starts from the registers' clock pins, because OpenSTA drops the pulse
# width checks of a clock that an exception starts from.
set osc_launch [all_registers -clock osc -clock_pins]
set_max_delay $osc_period -ignore_clock_latency -from $osc_launch -to [get_clocks clk]
set_false_path -hold -from $osc_launch -to [get_clocks clk]

# rst_n asserts asynchronously. Its release reaches the clk domain through
# the reset synchroniser (CDC-RST) and the start synchroniser, and the Gray
# counter directly (CDC-ORST). The release must reach every counter bit
# within one OSC period, since the second OSC edge after it moves bit 1.
set_max_delay $osc_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# start is synchronised (CDC-START), test and sel are synchronised while
# idle (CDC-SELECT) and read straight at a start, and limit, short_win and
# chop_en are held steady during a conversion (STATIC). They still get a
# budget against clk. chop and test_out have no logic after their flops
# (CDC-CHOP, CDC-TEST).
set data_inputs [get_ports {start short_win chop_en test sel[*] limit[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.3 * $clk_period}] $data_inputs
set_input_delay  -clock clk -min 0.0                         $data_inputs
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                         $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
