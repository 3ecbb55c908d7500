FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = figslope_ctrl
export DESIGN_NICKNAME = figslope_ctrl
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/figslope_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/figslope_ctrl.sdc
export FIGSLOPE_SDC = $(SDC_FILE)

# SYNTHESIS
# The kit's adder cells are left out, because their half adders chained the incrementer of
# phase_count on the worst path at the slow corner.
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=

# Three and four PMOS in series are the slowest arcs at ss, -40 C and 1.6 V, where an or4b took
# 1.6 ns of the 4 ns, so synthesis and repair build wide ORs from NANDs instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__o41* sky130_fd_sc_hd__o311* sky130_fd_sc_hd__o31*

# CORNERS
# The kit has no ss library at 0 C, the macro's coldest. At 1.6 V the cells are slower cold than
# hot (the worst path lost 0.78 ns from 100 C to -40 C), so -40 C stands in for 0 C. The fastest
# library is at 1.95 V, 30 mV under the top of the supply. Timing is repaired once the tree is
# built, at both corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# FLOORPLAN
export CORE_UTILIZATION = 40

# RUN
export OR_SEED = 1871
export NUM_CORES = 2
