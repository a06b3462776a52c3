export DESIGN_NAME     = rx_digital
export DESIGN_NICKNAME = rx_digital
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(RX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(RX_ROOT)/flow/constraint.sdc
# ORFS unsets SDC_FILE after synthesis, so the hooks read the SDC under this name
export RX_SDC_FILE   = $(RX_ROOT)/flow/constraint.sdc

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# ABC maps on the slow library, the corner that sets the word clock's paths. The platform
# names the typical one, hence override.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 8000
# The platform maps adders onto its full-adder cells as ripple carry, 0.75 ns a bit at the slow
# corner, which no 16-bit sum survives in 8 ns. Without the map Yosys builds Brent-Kung adders.
export ADDER_MAP_FILE =
# ABC builds ripple carries and compares from majority cells, 0.7 ns each at the slow corner.
# Without them it uses and-or-invert stages of about a third of that.
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
# The power grid's outer met4 stripe lands on the core's edge, and its via stack's met3 then sits
# against the met3 pins at a 1 um margin. 10 um keeps the grid clear of the pins.
export CORE_MARGIN      = 10

# CLOCK TREE AND REPAIR
# The divided clocks sit on buffers after their registers, inserted before the floorplan
export PRE_SYNTH_TCL          = $(RX_ROOT)/flow/clock_buffers.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RX_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05

# ROUTING
export PRE_GLOBAL_ROUTE_TCL = $(RX_ROOT)/flow/global_route.tcl
