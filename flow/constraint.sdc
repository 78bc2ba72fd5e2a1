# ==============================================================================
# constraint.sdc  --  8 and 0.5 MHz clocks, port budgets and 5% derate
# ==============================================================================

set period 125.0

create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Decimator clock
# ------------------------------------------------------------------------------
# bit_clk is the output of one flop of papwin_ctrl, which synthesis names
# after the signal. A missing or doubled match stops the flow rather than
# leave the decimator untimed.
set bit_clk_pins [get_pins {control.bit_clk*/Q}]
if {[llength $bit_clk_pins] != 1} {
    error "constraint.sdc: [llength $bit_clk_pins] flop outputs match control.bit_clk, expected one"
}
create_generated_clock -name bit_clk -source [get_ports clk] -divide_by 16 $bit_clk_pins

set_clock_uncertainty -setup 0.2  [get_clocks {clk bit_clk}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk bit_clk}]

# The flow sources this file again after the clock tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {clk bit_clk}]
}

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# bit_in comes from the comparator latch, which trig sets a clock edge earlier,
# so it never moves within 2 ns of an edge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en bit_in length[*]}]
set_input_delay -clock clk -max 25.0 [get_ports bit_in]
set_input_delay -clock clk -min 2.0  [get_ports bit_in]

# en is asynchronous to clk. It clears every register at once and is
# synchronised on its rising edge, so it keeps a bound of one period and no
# hold check.
set_max_delay $period -from [get_ports en]
set_false_path -hold  -from [get_ports en]

# length is a static setting. The decimator takes it on the first bit after
# the release, 12 us after en rises, and the host holds it until en falls.
set_false_path -from [get_ports length[*]]

# The drive outputs feed the kit's buffers in the analog top, word and valid
# the host's logic.
set outputs [get_ports {drvp drvn dem trig rst bias_en valid word[*]}]
set_load 0.010 $outputs
set_output_delay -clock clk -max 25.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs
