export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# the netlist that the cycle run simulates, with its ports left unbuffered as they are there
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/sequencer.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/tie.tcl
export DONT_BUFFER_PORTS = 1

# slow and fast corners nearest the macro's 1.62 to 1.98 V and 0 to 70 C
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.7 89.76
export PLACE_DENSITY = 0.5
