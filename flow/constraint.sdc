# Controller constraints

# 32 MHz bench clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5 %, early and late, for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each part's control drives one sg13g2_inv_1 input in the core (3.1 fF, its largest pin capacitance over the
# corners). Every dac output must settle within 3.0 ns of the rising clock edge at the port, decode and any
# glitch included, so that the array keeps about 12.6 ns of the half cycle to settle.
set dac_outputs [get_ports {dac_p[*] dac_n[*]}]
set_load 0.0031 $dac_outputs
set_output_delay -clock clk -max [expr {31.25 - 3.0}] $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# The parts below C256 return on the falling edge of the hold cycle, from a flop on that edge, and get the same
# 3.0 ns from it. Each path is checked against the edge that launched it: a path from a rising edge against the
# rising-edge budget above, a path from the falling edge against the falling-edge budget here.
set late_names {}
for {set index 0} {$index <= 26} {incr index} {
  lappend late_names "dac_p\[$index\]" "dac_n\[$index\]"
}
set late_outputs [get_ports $late_names]
set_output_delay -clock clk -clock_fall -add_delay -max [expr {31.25 - 3.0}] $late_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $late_outputs
set_false_path -rise_from [get_clocks clk] -through $late_outputs -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $late_outputs -rise_to [get_clocks clk]

# smp switches the bootstrapped samplers on the same edges as the array, so it gets the same 3.0 ns. Its 12.8 fF
# are the core's 12 fF wire estimate along the array and the input devices of both switches.
set_load 0.0128 [get_ports smp]
set_output_delay -clock clk -max [expr {31.25 - 3.0}] [get_ports smp]
set_output_delay -clock clk -min 0.0 [get_ports smp]

# The testbench reads code and valid on the falling edge, so half a cycle is theirs
set result_outputs [get_ports {code[*] valid}]
set_load 0.0031 $result_outputs
set_output_delay -clock clk -max 15.625 $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# cmp_clk is a clock to the comparator, so it gets a load and no delay budget. Its 16.1 fF are the core's 6 fF
# wire estimate and the clocked devices of the preamp and latch.
set_load 0.0161 [get_ports cmp_clk]

# The comparator decides at most 8 ns after cmp_clk rises, and cmp_clk rises after the falling clk edge has
# passed the clock tree and the gate. With -reference_pin the delay counts from that rising edge at the cmp_clk
# port. Its fastest decision (a full-scale input) is taken as 0.5 ns, and the latch then holds until the next
# evaluation.
set decision_inputs [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -reference_pin [get_ports cmp_clk] -max 8.0 $decision_inputs
set_input_delay -clock clk -reference_pin [get_ports cmp_clk] -min 0.5 $decision_inputs

# Reset, standby and mode come from registers of the chip's logic on the rising edge, whose clock-to-output delay
# and route take about 1 ns. en and crs_en reach the dac outputs through the decode, so they share its 3.0 ns.
set ordinary_inputs [get_ports {rst_n en crs_en}]
set_input_delay -clock clk -max 1.0 $ordinary_inputs
set_input_delay -clock clk -min 0.2 $ordinary_inputs
