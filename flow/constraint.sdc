# gc_ctrl constraints

current_design gc_ctrl

# Clock
# Every register of gc_ctrl takes the falling edge. The macro starts its
# access on the rising edge, and every port budget below counts from that
# rising edge at the clk port.
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set user_inputs   [get_ports {rst_n req we addr[*] wdata[*] rfsh_req cal_req}]
set macro_inputs  [get_ports {dout[*] rdout}]
set user_outputs  [get_ports {ready rdata[*] busy cal_done cal_fail}]
set dac_outputs   [get_ports {ce code[*] half}]
set array_outputs [get_ports {mwe rfsh rwe maddr[*] din[*] rdin}]

# Drive and load
# A drive-4 kit buffer stands in for the user's and the macro's drivers. The
# 30 fF load covers the widest fan-out across the macro's edge, an address bit
# into the row decoder, and the same is assumed on the user's side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.03 [all_outputs]

# User inputs
# The user's logic launches from the rising edge and is given 15 ns of the
# 25 ns half period, which leaves gc_ctrl 10 ns before the falling edge.
# Its fastest change comes no sooner than 0.5 ns after the rising edge.
# rst_n is synchronised inside, so an asynchronous release is safe and this
# budget only times a release made like the other inputs.
set_input_delay -clock clk -max 15.0 $user_inputs
set_input_delay -clock clk -min 0.5 $user_inputs

# Read data from the macro
# dout and rdout come from the sense latches, which an access sets after the
# rising edge and which hold until the next access. The access may take 5 ns
# at ss from the fall of the read wordline, which itself follows the rising
# edge through the timing one-shot and the row decoder, so 10 ns bounds both.
# No access is shorter than 1 ns.
set_input_delay -clock clk -max 10.0 $macro_inputs
set_input_delay -clock clk -min 1.0 $macro_inputs

# Macro inputs
# They must be stable from the falling edge that launches them until the
# one-shots of the next access have ended, 20 ns after its rising edge, so
# each has a hold of 20 ns past the rising edge (-min -20). The row, mode and
# write data must be settled 2 ns before the rising edge to let the macro's
# input wires and decoder settle.
set_output_delay -clock clk -max 2.0 $array_outputs
set_output_delay -clock clk -min -20.0 $array_outputs

# The reference DAC needs 20 ns to settle after ce rises or the code moves,
# and the bitline is frozen no sooner than the rising edge, so ce, code and
# half must be settled 20 ns before the rising edge (5 ns after the falling
# edge).
set_output_delay -clock clk -max 20.0 $dac_outputs
set_output_delay -clock clk -min -20.0 $dac_outputs

# User outputs
# The user's registers take the rising edge and need 10 ns of the half
# period for their own logic and wiring. They need no hold past that edge.
set_output_delay -clock clk -max 10.0 $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs
