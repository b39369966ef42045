# meridian-cal logic constraints

current_design meridian_logic

# Name the ports
set rst_n     [get_ports {in[4]}]
set ref_port  [get_ports {in[3]}]
set pclk_port [get_ports {in[2]}]
set comp_q    [get_ports {in[1]}]
set hold      [get_ports {in[0]}]
set sar_outputs     [get_ports {out[16] out[15] out[14] out[13] out[12] out[11] out[10] out[9] out[8] out[7] out[0]}]
set counter_outputs [get_ports {out[6] out[5] out[4] out[3] out[1]}]
set div_d           [get_ports {out[2]}]

# Create the clocks, with pclk at 8.0 ns for a margin over the DCO's highest
# divided frequency of about 115 MHz (8.7 ns)
create_clock -name ref_clk -period 295.0 -waveform {0 147.5} $ref_port
create_clock -name pclk -period 8.0 $pclk_port
set_clock_uncertainty 0.1 [all_clocks]

# The reference and the DCO are independent sources, and no path inside the
# logic crosses from one to the other.
set_clock_groups -asynchronous -group ref_clk -group pclk

# Set the drivers, loads and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comp_q settles at least 20 ns before the falling reference edge that samples
# it, and moves again only after HOLD has reset the comparator, which is a
# round trip through the SAR, the launch gate and the counter.
set_input_delay -clock ref_clk -clock_fall -max [expr {295.0 - 20.0}] $comp_q
set_input_delay -clock ref_clk -clock_fall -min 1.0 $comp_q

# The SAR changes on the falling edge, and the launch flop takes
# release_request on the rising edge half a period later.
set_output_delay -clock ref_clk -max 10.0 $sar_outputs
set_output_delay -clock ref_clk -min 0.0 $sar_outputs

# Leave 1 ns outside the logic for the pump and comparator controls
set_output_delay -clock pclk -max 1.0 $counter_outputs
set_output_delay -clock pclk -min 0.0 $counter_outputs

# div_d is retimed by a TSPC flop on the falling pclk edge, so it has half a
# period. The 1.0 ns covers the interface inverter and the flop's setup.
set_output_delay -clock pclk -clock_fall -max 1.0 $div_d
set_output_delay -clock pclk -clock_fall -min 0.0 $div_d

# rst_n and hold are asynchronous to both clocks, so they get no recovery
# check against a clock. At release, every register but the SAR's ready flop
# and the counter's running flop keeps its value for one edge, so a late
# release costs one cycle. All of them must still be released before the next
# edge, so bound the delay well inside the period (half of pclk's for hold).
set_max_delay 4.0 -ignore_clock_latency -from $hold
set_false_path -hold -from $hold
set_max_delay 10.0 -ignore_clock_latency -from $rst_n
set_false_path -hold -from $rst_n
