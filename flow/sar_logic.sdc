# SAR logic constraints

# Conversion clock, 16 MHz
# The bench drives it through 50 ohm with 200 ps edges.
create_clock -name clk -period 62.5 [get_ports clk]
set_input_transition 0.2 [get_ports clk]

# Derate every delay by 5%, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Comparator decision
# The comparator decides from the falling edge (31.25 ns) within the 30 ns of the
# project's comparator_decision_logic row, which leaves the logic 1.25 ns before
# the next rising edge. Its SR latch holds the previous decision until the falling
# edge, and it reaches the logic through a kit inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_input_delay -clock clk -max 61.25 [get_ports comp]
set_input_delay -clock clk -min 31.25 [get_ports comp]

# Asynchronous reset
# Only the running register acts on its release, so the reset tree needs a bound
# on its delay and no hold or removal check.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DAC bit drivers
# Each bit drives a kit inv_2 (about 5 fF) and the wire to the array. The array
# settles in 25 ns and the next decision starts at the falling edge, so a bit
# may change up to 6.25 ns after the rising edge. 4 ns are given to the logic.
set dac_bits [get_ports {dacp[*] dacn[*]}]
set_load 0.02 $dac_bits
set_output_delay -clock clk -max 58.5 $dac_bits
set_output_delay -clock clk -min 0 $dac_bits

# Clock-phase block
# conv gates the comparator clock and sample ends tracking, so both must settle
# well before the falling edge, with the same 4 ns as the DAC bits.
set phase_ports [get_ports {sample conv}]
set_load 0.01 $phase_ports
set_output_delay -clock clk -max 58.5 $phase_ports
set_output_delay -clock clk -min 0 $phase_ports

# Code to the user
# The user's registers take the code at a rising edge behind their own wiring,
# so half a cycle is left to them.
set user_ports [get_ports {data[*] valid}]
set_load 0.05 $user_ports
set_output_delay -clock clk -max 31.25 $user_ports
set_output_delay -clock clk -min 0 $user_ports
