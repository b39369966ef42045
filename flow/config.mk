# meridian-cal logic on sky130hd

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = meridian_logic
export DESIGN_NICKNAME = meridian_logic
export PLATFORM        = sky130hd
export WORK_HOME      ?= $(PROJECT_ROOT)/build/flow

# Read the sources through slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar.sv \
                            $(PROJECT_ROOT)/rtl/counter.sv \
                            $(PROJECT_ROOT)/rtl/meridian_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Give ABC the pclk period. Left unset, the flow takes the first -period in
# the SDC, ref_clk's 295 ns, and reads it as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Repair at both corners. The kit has no view at 1.62 V (ss_cold) or 1.98 V
# (ff_hot). Of the nearest views, the cold one is the slower at 1.60 V, and
# its registers are the faster at 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Buffer the ports with a plain buffer. The default choice is the delay cell
# clkdlybuf4s15_1, which puts about 0.5 ns into the half-period path of div_d.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair with margins
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Rename the clock tree's buffers
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
