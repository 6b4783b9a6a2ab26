# Bias controller flow settings

# FLOW_SOURCE is the folder that flow/run.tcl fills with the RTL, the SDC and the hooks
export DESIGN_NAME = bias_ctrl
export DESIGN_NICKNAME = bias_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/bias_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Repair at both corners
# The cold slow library is used because it is slower than ss_100C_1v60 on
# every path group of this design (temperature inversion at 1.60 V).
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep out the delay buffers whose GDS breaks licon.8a (poly overlap of a
# poly contact) in Magic's full DRC. The resizer otherwise picks them as port
# buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Repair hold with 100 ps to spare, so that the routed design keeps a positive
# hold slack at the fast corner after extraction
export HOLD_SLACK_MARGIN = 0.1

# Pad the tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/padding.tcl
