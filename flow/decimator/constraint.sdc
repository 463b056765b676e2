# ----------------------------------------------------------------------------
# constraint.sdc   1 MHz clock and the decimator's port budgets
# ----------------------------------------------------------------------------

current_design decimator

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
# jitter and skew beyond the tree: setup only, the hold check is on one edge
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition  1.0 [get_clocks clk]

# bs leaves the modulator's latch a few ns after the rising edge of clk and
# is captured on the falling edge: 2 to 20 ns allowed
set_input_delay -max 20.0 -clock clk [get_ports bs]
set_input_delay -min  2.0 -clock clk [get_ports bs]
set_input_transition 1.0 [get_ports bs]

# rst_n is asynchronous: it clears every register at once, and its release
# passes two flip-flops before it reaches the rest
set_false_path -from [get_ports rst_n]
set_input_transition 1.0 [get_ports rst_n]

# code and valid change after the rising edge of clk; the reader takes them
# at its next rising edge with up to 20% of the period for wiring and setup
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {code[*] valid}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] valid}]
set_load 0.02 [get_ports {code[*] valid}]
