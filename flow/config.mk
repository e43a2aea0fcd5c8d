export DESIGN_NAME = pecwin_encoder
export DESIGN_NICKNAME = pecwin_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pecwin_encoder.sv
export SDC_FILE = $(DESIGN_DIR)/pecwin_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full and half adders are the slowest cells of the ones count at the
# slow corner, so the count is left to ABC as plain gates.
export ADDER_MAP_FILE :=

# TIMING CORNERS
# ss at -40 C is slower than ss at 100 C in this library (temperature inversion
# at 1.6 V), and ff at -40 C has the fastest flip-flops and clock buffers.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# OUTPUT PATH
# The outputs leave on the falling edge and have half a period to the controller, so
# the registers drive the ports without port buffers, and the twelve registers hang
# on one level of clock buffers.
export BUFFER_PORTS_ARGS = -inputs
export CTS_CLUSTER_SIZE = 16

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
