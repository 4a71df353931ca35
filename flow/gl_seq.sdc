# gl_seq's constraints: read by the stock flow at each step, and by flow/sta.tcl on the routed
# design at the slow and the fast corner.
current_design gl_seq

# 10 ns: the sequencer counts cycles of the 100 MHz bench clock, so READY's delay after PD falls
# is COUNT + 2 to COUNT + 3 of its periods (up to 2.58 us at COUNT = 255, past the 400 ns wake).
create_clock -name CLK -period 10.0 [get_ports CLK]

# The 5% derate that the specification's check asks for: early paths 5% faster, late paths 5%
# slower, on cells and nets, data and clock alike.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input is driven by a small buffer of the library, and READY drives 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [get_ports READY]

# PD and POR are asynchronous inputs that reset every register. Their release is synchronised
# inside by sync[0] and sync[1], which exist to take it at any time, and the registers after the
# synchroniser (the counter and READY) hold their reset values until it has passed: their next
# states equal their reset states while sync[1] is low. So their reset arcs are excluded.
set_false_path -from [get_ports {PD POR}]

# COUNT is a quasi-static setting and READY a registered flag: both get plain delays against
# CLK, as for logic outside clocked by CLK, with 2 ns of the period outside the block at most
# and none at least.
set_input_delay  -clock CLK -max 2.0 [get_ports {COUNT[*]}]
set_input_delay  -clock CLK -min 0.0 [get_ports {COUNT[*]}]
set_output_delay -clock CLK -max 2.0 [get_ports READY]
set_output_delay -clock CLK -min 0.0 [get_ports READY]
