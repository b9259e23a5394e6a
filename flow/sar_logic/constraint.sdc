# ----------------------------------------------------------------------------
# constraint.sdc  sar_logic clock, ports and derates
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================

# CLK runs at 16 MHz for 1 MS/s. The logic registers on both edges, so the
# half period is the budget of every path between a rising and a falling edge.
set period      62.5
set half_period [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ============================================================================
# Derates
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Drivers and loads
# ============================================================================

set data_inputs [get_ports {rst_n res8 cmp_p cmp_n}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# ============================================================================
# Input delays
# ============================================================================

# The StrongARM latch decides within a few ns of the rising edge and its SR
# stage holds CMPP and CMPN until the next rising edge. The logic samples
# them on the falling edge, so 5 ns after the rise is a generous latest
# arrival and the rising edge itself the earliest. The latch sees CLK at the
# macro's pin, not through this tree, so the delays count from the port.
set_input_delay -clock clk -max 5.0 [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -min 0.0 [get_ports {cmp_p cmp_n}]

# RST_N and RES8 are static pins set up by the host well ahead of a
# conversion. They are timed like a register output of the same clock.
set_input_delay -clock clk -max 5.0 [get_ports {rst_n res8}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n res8}]

# ============================================================================
# Output delays
# ============================================================================

# The plate codes leave on the falling edge, and the drivers and the array
# must settle before the latch fires on the next rising edge. Of that half
# period the logic and driver delay may take 3 ns, so the logic is given
# 2 ns from the falling edge by counting the outputs against the rising edge.
set_output_delay -clock clk -max [expr {$half_period - 2.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
