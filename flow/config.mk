# ==============================================================================
# config.mk
# The register's design configuration for the stock flow
# ==============================================================================

# --- project paths ------------------------------------------------------------
# DESIGN_CONFIG is an absolute path (flow/run): the project lies beside it
QUARC_FLOW   := $(abspath $(dir $(DESIGN_CONFIG)))
QUARC_ROOT   := $(abspath $(QUARC_FLOW)/..)
QUARC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --- design -------------------------------------------------------------------
export DESIGN_NAME        = sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(QUARC_ROOT)/rtl/sar.sv
export SDC_FILE           = $(QUARC_FLOW)/sar.sdc
# SystemVerilog (always_ff, logic, casts): Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

# --- corners ------------------------------------------------------------------
# slow and fast Liberty, beyond the supply's range (design notes, section 12.19)
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(QUARC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(QUARC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair aims 0.1 ns above zero: without it, routing's own delays may
# leave the fast corner's hold just under zero.
export HOLD_SLACK_MARGIN = 0.1

# --- floorplan ----------------------------------------------------------------
# a small core spread out; a 4 um margin keeps the pins off the core's power
# rails (design notes, section 11)
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# fixed detailed-routing seed: the same run gives the same layout
export OR_SEED = 1
