# ============================================================================
# config.mk  ORFS configuration of pfm_ctrl on sky130hd
# ============================================================================
# PROJECT_ROOT comes from flow/openroad.sh, so the RTL is read from the
# checkout at every run.

# design
export DESIGN_NAME        = pfm_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pfm_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pfm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow reads a period in ps from the SDC by pattern; give it here.
export ABC_CLOCK_PERIOD_IN_PS = 31250

# corners: repair at both ends of the kit's range
KIT_LIB               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: about 100 cells; two straps of the stock grid each way
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.45

# Port buffers: the default pick, a delay buffer, takes 1 ns of the
# hand-over budget.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timer settings, read before each stage loads the design
export PLATFORM_TCL = $(PROJECT_ROOT)/flow/timer.tcl
