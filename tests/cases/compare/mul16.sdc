# Constraints of the second comparison design (tests/cases/compare/mul16.v): one clock, inputs and
# outputs budgeted a fifth of the period each, as cmp_alu.sdc. The period leaves the multiplier's
# register-to-register path (its adder array) a margin at the typical corner with the kit's cells
# alone, as cmp_alu's 3 ns does: tight enough that the flow sizes for speed, loose enough that the
# builds close without its repair dominating the area.
current_design mul16
set clk_period 6.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
