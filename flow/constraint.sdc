# kedge_ctrl timing constraints (flow/config.mk; flow/sta.tcl reads them again for the figures).
# clk is the front end's 10 MHz clock. Registers capture on both edges (the synchronisers and run
# on the falling edge, the cycle count and valid on the rising edge), so the tightest internal
# path is half a period.
current_design kedge_ctrl

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# Drivers and loads at the ports: the power manager's buffers drive en and rst_n; every output
# carries 10 fF (run: kedge_noc's run input, 7.5 um of gate and 15 um of wire, about 10 fF).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {en rst_n}]
set_load 0.010 [all_outputs]

# Budgets (ns, against clk's rising edge unless stated):
#   en, rst_n  asynchronous to clk; each enters a two-flop synchroniser on the falling edge (rst_n
#              also clears registers at once). Budget as if launched by the power manager's flop
#              on clk's rising edge: up to 20 ns late, at least 0 (hold).
#   run        to kedge_noc, which must see it before clk rises: 10 ns left there.
#   valid, stb, busy  to the power manager, which captures them at the ADC's sampling edge (clk's
#              falling edge): 20 ns left before that edge, held 0 ns after it.
set_input_delay  -clock clk -max 20 [get_ports {en rst_n}]
set_input_delay  -clock clk -min 0  [get_ports {en rst_n}]
set_output_delay -clock clk -max 10 [get_ports run]
set_output_delay -clock clk -min 0  [get_ports run]
set_output_delay -clock clk -clock_fall -max 20 [get_ports {valid stb busy}]
set_output_delay -clock clk -clock_fall -min 0  [get_ports {valid stb busy}]
