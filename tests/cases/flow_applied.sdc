###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_digital
create_clock -name clk_r -period 2.0000 [get_ports {clk_r}]
set_propagated_clock [get_clocks {clk_r}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0800 \
    [get_cells {rx_clock_half_buffer1}]
