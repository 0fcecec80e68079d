# sar: QUARC's successive-approximation register (rtl/sar.sv) through the
# stock flow, platform sky130hd. flow/run passes this file as DESIGN_CONFIG
# (an absolute path), so the project's files are found beside it.
QUARC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
QUARC_ROOT := $(abspath $(QUARC_FLOW)/..)
QUARC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sar
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(QUARC_ROOT)/rtl/sar.sv
export SDC_FILE        = $(QUARC_FLOW)/sar.sdc
# rtl/sar.sv is SystemVerilog (always_ff, logic, casts): Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang

# Timed at the kit's slow and fast Liberty of sky130_fd_sc_hd: slow is hot and
# low (100 C, 1.60 V: below the macro's 1.7 V supply, a margin), fast is cold and
# high (-40 C, 1.95 V: above its 1.9 V, the shortest hold paths). Every
# OpenROAD step loads both and repairs at both.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(QUARC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(QUARC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair aims 0.1 ns above zero at both corners (without a margin the
# fast corner's hold may end just under zero after routing's own delays).
export HOLD_SLACK_MARGIN = 0.1

# About 30 flip-flops and their gates: a small core, spread out so that the
# router has room (no congestion, no detour on the clock). A 4 um margin
# between core and die keeps the pins (met3, met2 at the die's edge) clear of
# the core's power rails (with the stock 1 um margin the router met metal
# spacing errors there and took 31 iterations to clear them).
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# Fixed detailed-routing seed: the same run gives the same layout.
export OR_SEED = 1
