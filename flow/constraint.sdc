# Gurix logic constraints

current_design gurix_logic

# Clocks
create_clock -name ref_in -period 10.0 [get_ports ref_in]
create_clock -name div_out -period 4.0 [get_ports div_out]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The Gray count, the heartbeat and the watchdog's stalled cross between the
# two clocks through two-stage synchronisers, and lock and status bit 1 are
# combinational from stalled, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks ref_in] -group [get_clocks div_out]

# The falling-edge Gray stage feeds the rising-edge stage in half a ref_in
# cycle. That path keeps its half-cycle check and has no exception.

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set clock_ports [get_ports {ref_in div_out}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set async_inputs [get_ports {rst_n win}]
set all_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $register_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_load 0.01 $all_outputs

# Register port, sampled on ref_in
set_input_delay -clock ref_in -max 2.0 $register_inputs
set_input_delay -clock ref_in -min 0.1 $register_inputs

# Outputs, read by the analog blocks and on reg_rdata
set_output_delay -clock ref_in -max 2.0 $all_outputs
set_output_delay -clock ref_in -min 0.0 $all_outputs

# rst_n and win are asynchronous and enter through two-stage synchronisers.
# Bound their wire to half a ref_in cycle, and leave out the hold check.
set_max_delay 5.0 -from $async_inputs
set_false_path -hold -from $async_inputs
