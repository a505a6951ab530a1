# ==========================================================================================
# constraint.sdc: clk16 at 5.0 ns for cadiq_counter
# ==========================================================================================

set period 5.0
set inputs_sync  [get_ports {lim_lo[*] lim_hi[*]}]
set inputs_async [get_ports {rst_n window}]

# =========================== clock ========================================================
create_clock -name clk16 -period $period [get_ports clk16]
set_clock_uncertainty -setup 0.20 [get_clocks clk16]
set_clock_uncertainty -hold  0.05 [get_clocks clk16]

# =========================== derate =======================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =========================== ports ========================================================
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk16 -max 1.0 $inputs_sync
set_input_delay  -clock clk16 -min 0.0 $inputs_sync
set_input_delay  -clock clk16 -max 0.0 $inputs_async
set_input_delay  -clock clk16 -min 0.0 $inputs_async
set_output_delay -clock clk16 -max 1.0 [all_outputs]
set_output_delay -clock clk16 -min 0.0 [all_outputs]

# =========================== asynchronous inputs ==========================================
# rst_n and window reach the design only through two-stage synchronisers and the asynchronous
# clears, so they get a one-period bound and no hold check.
set_max_delay $period -ignore_clock_latency -from $inputs_async
set_false_path -hold -from $inputs_async
