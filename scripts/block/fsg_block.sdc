# Constraints of the routed test block (scripts/block/gen_block.py): one clock, inputs and outputs
# budgeted a fifth of the period each. The chains hold 7 library cells between two registers.
current_design fsg_block
set clk_period 5.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
