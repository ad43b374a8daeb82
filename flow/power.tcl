# ==============================================================================
# power.tcl   Logic power of the routed porci_conv at typical
# ==============================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_spef    $::env(FLOW_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Clocks of the power case
# ------------------------------------------------------------------------------
# clk at 8 MHz, OSC at the nominal transfer's frequency for 50 uA
set clk_period $::env(FLOW_CLK_PERIOD)
set osc_period $::env(FLOW_OSC_PERIOD)

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name osc -period $osc_period -waveform {0 1.0} [get_ports osc]
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------------------
# The case is a long chopped window in progress. The pins hold still (rst_n
# high, limit, short_win, chop_en, test and sel static, start changes once a
# conversion) and only the counters move. Each counter bit gets its mean
# toggle rate and OpenSTA carries the rates through the logic between
# registers and through the clock gates.
#   osc_gray, sync_gray_meta, sync_gray   Gray bit i toggles every 2^(i+1) OSC edges,
#                                         the top bit every 2^7
#   sample_last, code                     binary bit i toggles every 2^i OSC edges, an
#                                         upper bound at bit 0, which moves once a step
#   cycle_odd, cycle_pairs                cycle bit i toggles every 2^i clk edges
# busy is held high and settle low, which opens the step clock on every
# second cycle, closes the event clock but for the window's own events and
# stops the select clock. Every other register (window and flags, select,
# synchroniser and reset flops) is held.
set osc_rate [expr {1.0 / $osc_period}]
set clk_rate [expr {1.0 / $clk_period}]
set gray_bits 8
set code_bits 10

set_power_activity -input -density 0.0
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0

# RTL signal held by a register. Synthesis names most registers after it
# (code[3]$_DFFE_PN0P_), and the rest keep it on their output net, or on the
# port behind an output buffer.
proc register_signal {register} {
    set name [regsub {\$.*} [get_full_name $register] ""]
    if {[regexp {^[a-z]\w*(\[\d+\])?$} $name]} {
        return $name
    }
    set output [get_pins -of_objects $register -filter "direction == output"]
    set net [get_nets -of_objects $output]
    foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
            set buffered [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
            set ports [get_ports -quiet -of_objects $buffered]
            if {[llength $ports] == 1} {
                return [get_full_name $ports]
            }
        }
    }
    return [get_full_name $net]
}

set counter_bits [expr {4 * $gray_bits + 2 * $code_bits}]
set annotated 0
set held 0
foreach register [all_registers] {
    set signal [register_signal $register]
    set output [get_pins -of_objects $register -filter "direction == output"]
    if {$signal == "busy"} {
        set_power_activity -pins $output -density 0.0 -duty 1.0
        incr held
        continue
    }
    if {$signal == "settle"} {
        set_power_activity -pins $output -density 0.0 -duty 0.0
        incr held
        continue
    }
    if {$signal == "cycle_odd"} {
        set_power_activity -pins $output -density $clk_rate -duty 0.5
        incr annotated
        continue
    }
    if {![regexp {^(\w+)\[(\d+)\]$} $signal -> name bit]} {
        continue
    }
    switch -- $name {
        osc_gray - sync_gray_meta - sync_gray {
            set shift [expr {$bit == $gray_bits - 1 ? $bit : $bit + 1}]
            set rate  [expr {$osc_rate / pow(2, $shift)}]
        }
        sample_last - code {
            set rate [expr {$osc_rate / pow(2, $bit)}]
        }
        cycle_pairs {
            set rate [expr {$clk_rate / pow(2, $bit + 1)}]
        }
        default {
            continue
        }
    }
    set_power_activity -pins $output -density $rate -duty 0.5
    incr annotated
}

# A renamed register would silently lose its activity
if {$annotated != $counter_bits || $held != 2} {
    error "activity on $annotated counter bits and $held busy and settle flops, expected $counter_bits and 2"
}
puts "counter bits annotated = $annotated"

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
report_power -digits 6
