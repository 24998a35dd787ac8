# ----------------------------------------------------------------------------
# decoder.sdc    decoder constraints, 200 MHz
# ----------------------------------------------------------------------------

current_design decoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]

set data_inputs [get_ports {code[*] dwa_en rst_n}]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Each line drives one latch D input and a short wire.
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# code and rst_n change up to 1.0 ns after the rising edge, and the
# register takes them on the falling edge.
set_input_delay -clock clk -max 1.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The lines are taken by the cell latches on the rising edge, through the
# latch clock tree, which is held to 0.05 to 0.30 ns from the clk pin (the
# tree bench gives 0.084 to 0.179 ns over the corners and crossings). The
# latch window bench gives a setup of up to 0.181 ns (ss_cold, D falling)
# and a hold of up to 0.029 ns, so setup is taken as 0.19 ns and hold keeps
# its earlier bound of 0.15 ns.
# -max is the setup less the least tree delay (0.19 - 0.05). -min is the
# negative of the largest tree delay plus the hold, -(0.30 + 0.15).
set_output_delay -clock clk -max 0.14  [all_outputs]
set_output_delay -clock clk -min -0.45 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
