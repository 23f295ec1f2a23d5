# Trim register and OTP read path flow settings

export DESIGN_NAME     = trim_top
export DESIGN_NICKNAME = trim_top
export PLATFORM        = sky130hd

export PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/trim_top.sv \
                            $(PROJECT_HOME)/rtl/otp_read.sv \
                            $(PROJECT_HOME)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/trim_top.sdc

# Repair at both corners
export SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A fixed die, because at 40% utilisation the core is 27 um wide, too narrow
# for the platform's met5 straps (PDN-0185).
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

export TMPDIR    = /tmp
export NUM_CORES = 2
