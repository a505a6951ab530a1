# ==========================================================================================
# config.mk: cadiq_counter on the stock OpenROAD flow
# ==========================================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# =========================== design =======================================================
export DESIGN_NAME     = cadiq_counter
export DESIGN_NICKNAME = cadiq_counter
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cadiq_counter.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# =========================== synthesis ====================================================
# abc is left out, which keeps the adders fast on sky130hd
export SYNTH_ARGS = -noabc

# =========================== corners ======================================================
# Slow at the lowest supply and hottest, fast at the highest supply and coldest
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# =========================== floorplan ====================================================
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# =========================== timing repair ================================================
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# =========================== run ==========================================================
export NUM_CORES = 2
export OR_SEED   = 42
