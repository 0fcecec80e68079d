# ==============================================================================
# Makefile
# QUARC's libraries, layout, benches, flow and datasheet
# ==============================================================================
# `make help` lists the targets

# --- tools and build folders --------------------------------------------------
SHELL          := /bin/sh
PYTHON         ?= python3
# the Python that has the klayout module (the machine sets PYTHON_EXE)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VERILATOR_JOBS ?= 2

RTL_BUILD      := build/rtl
BENCH_BUILD    := build/bench
SAR_SO         := $(RTL_BUILD)/sar_cosim.so
SEARCH_SO      := $(BENCH_BUILD)/search_cosim.so
TBENCH_BUILD   := build/tbench
TSEARCH_SO     := $(TBENCH_BUILD)/tsearch_cosim.so
TR_OUT         := build/transitions

# --- corners ------------------------------------------------------------------
# the supplies as the locked limits give them: quarc_meas compare reads the
# tables' logic levels against vdd/2
VDD_ss_cold    := 1.7
VDD_ff_hot     := 1.9
VREF           := 1.2

# the corners' crossings (benches/crossings.toml) and the locked corners
CROSSINGS      ?= ss_cold_hv ff_hot_lv ss_passives_low ff_passives_high tt_cold tt_hot
LOCKED         := tt ss_cold ff_hot
CROSS_BENCHES  ?= sampler_blk drivers_blk order topsw_blk preamp_blk preamp_noise latch_blk comparator convert
CROSS_LOGS     := build/crossings
# the decks' intermediate .meas values, left out of the table
CROSS_HIDE     := rt vs s_y vn qs x20 xf qd qr son
# at most two simulations at once by default (the machine is shared)
CROSS_JOBS     ?= 2

.PHONY: all layout plots logic test convert slow-clock topsw-layout crossings corners cross-runs transitions model model-agreement datasheet flow clean help

# --- the drawn core and the d_cosim libraries ---------------------------------
CORE_GDS       := build/layout/cdac_core.gds

all: $(SAR_SO) $(SEARCH_SO) $(TSEARCH_SO) $(CORE_GDS)

# the drawn core (klayout.db): never committed, built here
$(CORE_GDS): layout/cdac_core.py layout/topsw.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/cdac_core.py $@

layout: $(CORE_GDS)

plots: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(CORE_GDS) docs/plots/cdac_core.png 900

# vlnggen names its library after the first argument that ends in .v, so each
# top file is linked there under a .v name; -sv reads every file as
# SystemVerilog. No -march flags: the machine's gcc miscompiles under
# -march=native on some hosts.
$(SAR_SO): rtl/sar.sv rtl/sar_cosim.sv
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	ln -s ../../rtl/sar_cosim.sv $(RTL_BUILD)/sar_cosim.v
	cd $(RTL_BUILD) && ngspice vlnggen -- -sv -Wall --top-module sar_cosim \
		-j $(VERILATOR_JOBS) ../../rtl/sar.sv sar_cosim.v
	test -f $@

# the register and an input search in one library: one d_cosim library a run
$(SEARCH_SO): rtl/sar.sv rtl/sar_cosim.sv benches/include/bisect.sv benches/include/search.sv benches/include/search_cosim.sv
	rm -rf $(BENCH_BUILD)
	mkdir -p $(BENCH_BUILD)
	ln -s ../../benches/include/search_cosim.sv $(BENCH_BUILD)/search_cosim.v
	cd $(BENCH_BUILD) && ngspice vlnggen -- -sv -Wall --top-module search_cosim \
		-j $(VERILATOR_JOBS) ../../rtl/sar.sv ../../rtl/sar_cosim.sv ../../benches/include/bisect.sv ../../benches/include/search.sv \
		search_cosim.v
	test -f $@

$(TSEARCH_SO): rtl/sar.sv rtl/sar_cosim.sv benches/include/bisect.sv benches/include/tsearch.sv benches/include/tsearch_cosim.sv
	rm -rf $(TBENCH_BUILD)
	mkdir -p $(TBENCH_BUILD)
	ln -s ../../benches/include/tsearch_cosim.sv $(TBENCH_BUILD)/tsearch_cosim.v
	cd $(TBENCH_BUILD) && ngspice vlnggen -- -sv -Wall --top-module tsearch_cosim \
		-j $(VERILATOR_JOBS) ../../rtl/sar.sv ../../rtl/sar_cosim.sv ../../benches/include/bisect.sv ../../benches/include/tsearch.sv \
		tsearch_cosim.v
	# the instance in register_tsearch.sp lists srch_v's nodes, then dout_v's
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*' $(TBENCH_BUILD)/tsearch_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' ')" = "srch_v dout_v "
	test -f $@

# --- benches and flow ---------------------------------------------------------
logic:
	sh benches/logic/run

test: logic
	$(PYTHON) tests/run.py

convert: all
	signoff sim signoff/quarc.toml convert --corner tt

# convert at slower clocks, ff_hot (design review R17): one thread a clock
SLOW_TCLK      ?= 5e-07 1e-06 2e-06
SLOW_OUT       := build/slow_clock
slow-clock: all
	@for tc in $(SLOW_TCLK); do \
		signoff sim signoff/quarc.toml convert_slow --corner ff_hot --at tclk=$$tc -j 1 \
			--out $(SLOW_OUT)/$$tc > $(SLOW_OUT)-$$tc.log 2>&1 & \
	done; wait; \
	for tc in $(SLOW_TCLK); do grep -E "^convert_slow|^quarc_meas" $(SLOW_OUT)-$$tc.log \
		|| { echo "slow-clock: no figures at tclk=$$tc"; exit 1; }; done

flow:
	sh flow/run

topsw-layout:
	rm -rf build/topsw
	$(KLAYOUT_PYTHON) layout/topsw.py build/topsw
	signoff run layout/topsw_check.toml -j 1

# --- corners' crossings -------------------------------------------------------
crossings: all
	$(MAKE) cross-runs CROSS_CORNERS="$(CROSSINGS)"

corners: all
	$(MAKE) cross-runs CROSS_CORNERS="$(LOCKED)"

# One log a corner and bench; -k runs them all. The table judges each log
# (a failed, garbled or missing run fails it; a row that signoff sim judged
# outside its own corners does not) and gives the status.
CROSSINGS_CONFIG ?= benches/crossings.toml
export CROSSINGS_CONFIG
cross-runs:
	test -n "$(CROSS_CORNERS)"
	rm -rf $(addprefix $(CROSS_LOGS)/,$(CROSS_CORNERS))
	-$(MAKE) -k -j$(CROSS_JOBS) --no-print-directory \
		$(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(CROSS_LOGS)/$(c)/$(b).log))
	$(PYTHON) tools/crossings_table.py $(CROSS_LOGS) --corners $(CROSS_CORNERS) \
		--benches $(CROSS_BENCHES) --hide $(CROSS_HIDE) --config $(CROSSINGS_CONFIG)

$(CROSS_LOGS)/%.log:
	mkdir -p $(@D)
	sh tools/crossings_run $(notdir $(*D)) $(*F) $@

# --- long runs, not in CI -----------------------------------------------------
# Each corner runs in its own signoff folder (two runs at once); a run that
# fails leaves its table missing and the comparison fails on it.
transitions: all
	rm -rf $(TR_OUT)
	mkdir -p $(TR_OUT)
	status=0; \
	signoff sim signoff/quarc.toml transitions dnl --corner ss_cold -j 1 --out $(TR_OUT)/ss_cold \
		> $(TR_OUT)/ss_cold.log 2>&1 & p1=$$!; \
	signoff sim signoff/quarc.toml transitions dnl --corner ff_hot -j 1 --out $(TR_OUT)/ff_hot \
		> $(TR_OUT)/ff_hot.log 2>&1 & p2=$$!; \
	wait $$p1 || status=1; wait $$p2 || status=1; \
	cat $(TR_OUT)/ss_cold.log $(TR_OUT)/ff_hot.log; \
	for c in ss_cold ff_hot; do \
		echo "== $$c: converter's own bisection (transitions) against the dnl bench"; \
		vdd=$$(case $$c in ss_cold) echo $(VDD_ss_cold);; ff_hot) echo $(VDD_ff_hot);; esac); \
		SIGNOFF_VDD=$$vdd SIGNOFF_VREF=$(VREF) $(PYTHON) tools/quarc_meas.py compare \
			$(TR_OUT)/$$c/spec/dnl/$$c/dnl.dat $(TR_OUT)/$$c/spec/transitions/$$c/transitions.dat \
			|| echo "FAILED: $$c"; \
	done 2>&1 | tee $(TR_OUT)/compare.log; \
	if grep -q "^FAILED" $(TR_OUT)/compare.log; then status=1; fi; \
	exit $$status

# the model bench at one corner, in its own folder
MODEL_CORNER   ?= tt
model: $(CORE_GDS)
	signoff sim signoff/quarc.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

# the model's agreement on cases with large answers (design review R12)
model-agreement: $(CORE_GDS)
	sh tools/model_cases

# --- datasheet ----------------------------------------------------------------
# a sign-off run's folder and the words its captions use; CONVERT_RUN and
# MODEL_RECORD take the conversion or the spectrum from elsewhere
RUN            ?= build/signoff/quarc
RUN_LABEL      ?=
CONVERT_RUN    ?=
CONVERT_LABEL  ?=
MODEL_RECORD   ?=
MODEL_LABEL    ?=

datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) --plots docs/plots --sheet docs/datasheet.md \
		$(if $(RUN_LABEL),--run-label "$(RUN_LABEL)") \
		$(if $(CONVERT_RUN),--convert-run $(CONVERT_RUN) --convert-label "$(CONVERT_LABEL)") \
		$(if $(MODEL_RECORD),--model-record $(MODEL_RECORD) --model-label "$(MODEL_LABEL)")

# --- clean and help -----------------------------------------------------------
clean:
	rm -rf $(RTL_BUILD) $(BENCH_BUILD) $(TBENCH_BUILD) build/logic build/topsw build/layout build/flow $(CROSS_LOGS) $(TR_OUT) build/model build/model-agreement

help:
	@echo "make all              the drawn core and the d_cosim libraries (register, searches)"
	@echo "make layout           the drawn core, build/layout/cdac_core.gds (klayout.db)"
	@echo "make plots            docs/plots/cdac_core.png from the drawn core"
	@echo "make logic            the register's self-checking bench in Icarus"
	@echo "make test             the measurement code's tests and the logic bench"
	@echo "make convert          the whole converter at tt, sixteen DC inputs (signoff sim)"
	@echo "make slow-clock       convert at ff_hot at the clock periods SLOW_TCLK (long)"
	@echo "make flow             the register through the stock OpenROAD flow, about 1.5 min"
	@echo "make topsw-layout     topsw drawn at w = 0.42 and 3, layout/topsw_check.toml run"
	@echo "make crossings        block benches and convert at the crossings, then the table"
	@echo "make corners          the same at the three locked corners"
	@echo "make cross-runs       the loop behind both (CROSS_CORNERS)"
	@echo "make transitions      converter's DNL against the dnl bench, ss_cold and ff_hot (long)"
	@echo "make model            the model bench at MODEL_CORNER (default tt)"
	@echo "make model-agreement  the model on large-answer cases, tools/model_cases (long)"
	@echo "make datasheet        plots and figures table from RUN (tools/datasheet.py --help)"
	@echo "make clean            remove what these targets build"
	@echo "make help             this list"
