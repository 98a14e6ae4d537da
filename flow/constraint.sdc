# Trim controller constraints, times in ns

current_design trim_ctrl

set clk_period 100000

# Clocks
# clk is constrained at 40% duty, the least the comparator sampling allows.
create_clock -name clk -period $clk_period -waveform {0 40000} [get_ports clk]

# cmp_clk is clk through the clock gate's AND gate, with the same edges.
create_generated_clock -name cmp_clk -combinational -source [get_ports clk] [get_ports cmp_clk]

# Clock gate
# OpenSTA infers no gating check at the gate that makes cmp_clk, since that clock only
# leaves through a port. A hold data check makes gate_en change only after clk has fallen
# at the gate, and the multicycle puts that check on the same falling edge.
set gate_enable [get_pins -of_objects [get_nets gate_en] -filter "direction == input"]
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_enable] -filter "direction == input"] {
  if {[get_full_name $pin] != [get_full_name $gate_enable]} {
    set gate_clock $pin
  }
}
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0
set_multicycle_path -hold -1 -through $gate_enable

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester ports
# A tester at 10 kHz places its edges microseconds from the clock, so we take inputs
# that change 1 to 20 us after clk falls and outputs strobed 10 us before clk rises,
# which keeps every input still while clk is high.
set tester_inputs [get_ports {rst_n start wait_exp[*] use_fuse fuse_code[*]}]
set_input_delay -clock clk -clock_fall -min 1000 $tester_inputs
set_input_delay -clock clk -clock_fall -max 20000 $tester_inputs

set data_outputs [get_ports {swap half trim[*] code[*] done fault}]
set_output_delay -clock clk -min 0 $data_outputs
set_output_delay -clock clk -max 10000 $data_outputs

# Comparator decision
# The comparator decides within 0.11 us of the cmp_clk rise, and cmp_out is read at the clk fall.
set_input_delay -clock cmp_clk -min 0 [get_ports cmp_out]
set_input_delay -clock cmp_clk -max 1000 [get_ports cmp_out]
