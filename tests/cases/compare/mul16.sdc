# Constraints of the second comparison design (tests/cases/compare/mul16.v): one clock, inputs and
# outputs budgeted a fifth of the period each, as cmp_alu.sdc. The period: the multiplier's
# register-to-register path (its adder array) takes about 5 ns with the kit's cells at the typical
# corner (the kit's speed build closes with 1.03 ns to spare at 6 ns, `make compare` at 445e43f, as
# cmp_alu's with 0.43 ns at 3 ns), so that every build meets its clock at the flow's defaults and a slower
# mapping shows as less slack, not as a failed build.
current_design mul16
set clk_period 6.0
set clk_io_pct 0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
