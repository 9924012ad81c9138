export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

# the gate netlist that the benches simulate, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/logic/sar_logic.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the port buffers are the cells that every corner run simulates, so the flow must neither
# remove them nor put its own on the ports
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_port_buffers.tcl
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40
