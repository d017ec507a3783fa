# ============================================================================
# cal_fsm.sdc : 32 MHz calibration clock, slow and fast corners
# ============================================================================
set period_ns 31.25
set io_share  0.2

create_clock -name clk -period $period_ns [get_ports CLK]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set data_inputs [list [get_ports RST_N] [get_ports START] [get_ports DET_OUT]]

set_input_delay  [expr {$period_ns * $io_share}] -clock clk $data_inputs
set_output_delay [expr {$period_ns * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $data_inputs
set_load         0.05 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
