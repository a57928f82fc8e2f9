# ==========================================================================================
# config.mk  aw_seq through the stock ORFS flow on sky130hd
# ==========================================================================================
AW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AW_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design -------------------------------------------------------------------------------
export DESIGN_NAME        = aw_seq
export DESIGN_NICKNAME    = aw_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(AW_FLOW)/../rtl/aw_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AW_FLOW)/aw_seq.sdc

# ---- corners: slow at VDDD's low end, fast at its high end ---------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(AW_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(AW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan: 83 cells, 976 um2 placed, 40 % of the core ----------------------------------
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.74 54.4
export PLACE_DENSITY  = 0.45

# ---- repair ---------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
