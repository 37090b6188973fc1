# wurx_ctrl on sky130hd: OpenROAD-flow-scripts' stock flow, run by ctrl_flow.tcl
# (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...)
WURX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = wurx_ctrl
export DESIGN_NICKNAME = wurx_ctrl
export PLATFORM        = sky130hd

# SystemVerilog through the flow's slang front end (built into this Yosys); K at its default.
export VERILOG_FILES      = $(WURX_FLOW)/../rtl/wurx_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = K 5
export SDC_FILE           = $(WURX_FLOW)/constraint.sdc
# The same SDC again after the clock tree (post_cts.tcl), where the flow has unset SDC_FILE.
export WURX_CTRL_SDC      = $(SDC_FILE)

# Yosys's own abc pass off (it makes ripple adders on sky130hd); the flow's Liberty mapping is for
# area against CLK5's 200 ns, given here in ps: the flow would hand the SDC's 200 (ns) to abc as ps.
export SYNTH_ARGS            = -noabc
export ABC_AREA              = 1
export ABC_CLOCK_PERIOD_IN_PS = 200000

# Both timing corners in every step, so that repair sees setup at the slow one and hold at the fast
# one: ss at -40 C and 1.60 V, ff at -40 C and 1.95 V, the kit's nearest to 1.62-1.98 V, -40-85 C.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 1 150 cells, 101 of them registers: a core of 18 200 um^2 at 40 %, easy to place and route.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Port buffers: the resizer's own pick is the delay cell clkdlybuf4s15_1, whose 0.5 ns edges at the
# slow corner break the SDC's limit on the analog controls.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Hold repaired to 0.1 ns above zero at each corner, so that the routed wires and sign-off's
# extraction, which the repair does not see, leave it positive.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the clock tree's mean arrival: the SDC is read again once the tree is
# built, and timing is repaired after that (post_cts.tcl) instead of inside the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WURX_FLOW)/post_cts.tcl

# OR_SEED, the flow's only seed (detailed routing): two runs gave the same database at every step.
# Metal density fill after routing, and the stock fill cells.
export OR_SEED  = 7
export USE_FILL = 1
