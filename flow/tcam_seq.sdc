# Sequencer constraints

current_design tcam_seq

# Clock
# ORFS reads the period with sed for ABC, so it must stay a literal.
set clk_period 2.5
create_clock -name CLK -period $clk_period [get_ports CLK]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set host_inputs [get_ports {RST_N OP[*] DATA[*] CARE[*] WORD[*]}]
set sense_inputs [get_ports {MLSO[*]}]
set host_outputs [get_ports {READY MATCH[*] HIT ADDR[*]}]
set array_outputs [get_ports {KEY[*] D1[*] D2[*] WL[*] WE SE MLP MLC LE}]

# Drive
# The host's registers and clock buffer and the sense latches' output stages are taken as
# unit-drive cells.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Host inputs
# The host launches its commands on the same edge, and they arrive 0.2 to 0.75 ns after it.
set_input_delay -clock CLK -max 0.75 $host_inputs
set_input_delay -clock CLK -min 0.2 $host_inputs

# Sense latch outputs
# MLSO settles in P2 behind LE, which this block launches through an edge gate on VDD, and is
# held through P3. It is still timed as one cycle, with half the period for LE and the latches.
set_input_delay -clock CLK -max 1.25 $sense_inputs
set_input_delay -clock CLK -min 0.2 $sense_inputs

# Loads
# Each output sees 50 um of wire (10 fF) and one kit gate, rounded up to 15 fF.
set_load 0.015 [all_outputs]

# Host outputs
# The host's register takes a fifth of the period for its setup time and the wire.
set_output_delay -clock CLK 0.5 $host_outputs

# Array outputs
# No register in the array takes these lines. A fifth of the period is left for the edge gates
# and the drivers behind them, as for the host.
set_output_delay -clock CLK 0.5 $array_outputs
