# voltdom_showcase timing constraints (OpenSTA, scripts/block_sta.sh; docs/block.md).
# One clock on the block's clock port. Domino stages evaluate while clk is high, the dfn registers launch and
# capture on the falling edge (docs/clocking.md). 10 ns (100 MHz, 5 ns evaluation phase) is met at every corner.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
# data inputs come from negative-edge registers outside the block (launched at the falling edge, as ours)
set_input_delay 1.0 -clock clk -clock_fall [get_ports {a b c d a_n b_n c_n d_n e}]
set_input_transition 0.1 [get_ports {a b c d a_n b_n c_n d_n e}]
# outputs go to a register clocked by the next rising edge, with 1 ns of outside logic
set_output_delay 1.0 -clock clk [get_ports {q0 q1 q0_n q1_n y s z z_n co co_n r m m_n}]
set_load 0.005 [get_ports {q0 q1 q0_n q1_n y s z z_n co co_n r m m_n}]
