# QUARC: build the shared libraries that ngspice's d_cosim loads, and run the
# register's logic bench.
#
#   make layout  the drawn core, build/layout/cdac_core.gds (layout/cdac_core.py, klayout.db)
#   make plots   docs/plots/cdac_core.png from it (tools/plot_layout.py)
#   make all     the drawn core, build/rtl/sar_cosim.so (the register, rtl/sar.sv in its
#                d_cosim wrapper rtl/sar_cosim.sv) and
#                build/bench/search_cosim.so (the same register with the
#                offset and gain benches' input search beside it,
#                benches/include/search_cosim.sv: one ngspice run loads one
#                d_cosim library only), each by `ngspice vlnggen` (Verilator)
#   make logic   the register's self-checking bench in Icarus
#                (benches/logic/run: prints failures and reset_unknowns)
#   make test    the measurement code's tests and the logic bench
#   make transitions  too long for CI (about 15 min a corner, two corners at
#                once): the transitions near codes 16, 128 and 240 and at both
#                ends by the converter's own bisection (bench transitions) and
#                the dnl bench, at ss_cold and ff_hot, through signoff sim; then
#                tools/quarc_meas.py compare prints the converter's DNL beside
#                the DNL bench's at each corner. Fails when a run fails or a
#                difference exceeds 0.1 LSB. Output also in
#                build/transitions/compare.log.
#   make convert the main job: one run of the whole converter at the typical
#                corner (sixteen DC inputs), through signoff sim
#   make topsw-layout  draw the top-plate reset (layout/topsw.py, klayout.db)
#                at w = 0.42 and w = 3 into build/topsw and run its
#                development configuration layout/topsw_check.toml (DRC in
#                both decks, LVS, extraction, tp capacitance; KLayout on one
#                thread)
#   make crossings  the block benches and convert at the corners' crossings
#                (benches/crossings.toml, outside signoff/: CI does not run
#                it), one `signoff sim` a bench and corner, two at once, each
#                in its own folder build/signoff/crossings-CORNER.sim.BENCH;
#                logs in build/crossings/CORNER/BENCH.log, then the table
#                (tools/crossings_table.py). Fails when a run fails.
#   make corners the same loop at the three locked corners (tt, ss_cold,
#                ff_hot), to renew the block benches' figures
#   make model   the model bench (benches/model/run.py: block runs, the transistors' X
#                levels, model/quarc.py) at MODEL_CORNER (default tt), through signoff sim,
#                in build/model/CORNER
#   make model-agreement  too long for CI: the model bench on 30 mismatch samples, on chi
#                drawn with 13 units and on a coupling probe from X to bp3
#                (tools/model_cases; logs in build/model-agreement). Fails when a run fails
#                or a case misses
#   make datasheet  the datasheet's plots (docs/plots/dnl_inl.png, conversion.png,
#                spectrum.png) and its figures table (docs/datasheet.md, between its
#                markers) from a sign-off run's folder: RUN (default build/signoff/quarc,
#                left by `signoff run signoff/quarc.toml`; make datasheet RUN=/path).
#                RUN_LABEL names the run in the captions; CONVERT_RUN with CONVERT_LABEL,
#                and MODEL_RECORD with MODEL_LABEL, take the conversion's table or the
#                spectrum's record from elsewhere (tools/datasheet.py --help). Fails,
#                writing nothing, when an input is missing or garbled. Needs matplotlib.
#   make flow    the register through the stock OpenROAD flow for sky130hd
#                ($FLOW_HOME; flow/config.mk, flow/sar.sdc), slow and fast
#                Liberty corners, in build/flow (emptied first): flow/run
#                prints setup_slack_ns, hold_slack_ns and violations (about
#                1.5 min, two cores)
#   make clean   remove what these targets build
#
# vlnggen names its library after the first argument that ends in ".v", so
# each top SystemVerilog file is linked there under a .v name; -sv makes
# Verilator read every file as SystemVerilog. No -march flags (the machine's
# gcc miscompiles under -march=native on some hosts).

SHELL        := /bin/sh
PYTHON       ?= python3
# the Python that has the klayout module (the machine sets PYTHON_EXE)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VERILATOR_JOBS ?= 2

RTL_BUILD    := build/rtl
BENCH_BUILD  := build/bench
SAR_SO       := $(RTL_BUILD)/sar_cosim.so
SEARCH_SO    := $(BENCH_BUILD)/search_cosim.so
TBENCH_BUILD := build/tbench
TSEARCH_SO   := $(TBENCH_BUILD)/tsearch_cosim.so
TR_OUT       := build/transitions
# the corners' supplies, as the locked limits give them (quarc_meas compare
# reads the tables' logic levels against vdd/2)
VDD_ss_cold  := 1.7
VDD_ff_hot   := 1.9
VREF         := 1.2

# the corners' crossings (benches/crossings.toml) and the locked corners
CROSSINGS     ?= ss_cold_hv ff_hot_lv ss_passives_low ff_passives_high tt_cold tt_hot
LOCKED        := tt ss_cold ff_hot
CROSS_BENCHES ?= sampler_blk drivers_blk order topsw_blk preamp_blk preamp_noise latch_blk comparator convert
CROSS_LOGS    := build/crossings
# the decks' intermediate .meas values, left out of the table
CROSS_HIDE    := rt vs s_y vn qs x20 xf qd qr son
# at most two simulations at once (the machine is shared)
CROSS_JOBS    := 2

.PHONY: all layout plots logic test convert topsw-layout crossings corners cross-runs transitions model model-agreement datasheet flow clean

CORE_GDS     := build/layout/cdac_core.gds

all: $(SAR_SO) $(SEARCH_SO) $(TSEARCH_SO) $(CORE_GDS)

# the drawn core (klayout.db): never committed, built here
$(CORE_GDS): layout/cdac_core.py layout/topsw.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/cdac_core.py $@

layout: $(CORE_GDS)

plots: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(CORE_GDS) docs/plots/cdac_core.png 900

$(SAR_SO): rtl/sar.sv rtl/sar_cosim.sv
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	ln -s ../../rtl/sar_cosim.sv $(RTL_BUILD)/sar_cosim.v
	cd $(RTL_BUILD) && ngspice vlnggen -- -sv -Wall --top-module sar_cosim \
		-j $(VERILATOR_JOBS) ../../rtl/sar.sv sar_cosim.v
	test -f $@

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

logic:
	sh benches/logic/run

test: logic
	$(PYTHON) tests/run.py

convert: all
	signoff sim signoff/quarc.toml convert --corner tt

flow:
	sh flow/run

topsw-layout:
	rm -rf build/topsw
	$(KLAYOUT_PYTHON) layout/topsw.py build/topsw
	signoff run layout/topsw_check.toml -j 1

crossings: all
	$(MAKE) cross-runs CROSS_CORNERS="$(CROSSINGS)"

corners: all
	$(MAKE) cross-runs CROSS_CORNERS="$(LOCKED)"

# One log a corner and bench; -k runs them all, and the table (failed and
# missing runs included) is printed before the status of the runs is given.
cross-runs:
	test -n "$(CROSS_CORNERS)"
	rm -rf $(addprefix $(CROSS_LOGS)/,$(CROSS_CORNERS))
	rc=0; $(MAKE) -k -j$(CROSS_JOBS) --no-print-directory \
		$(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(CROSS_LOGS)/$(c)/$(b).log)) || rc=1; \
	$(PYTHON) tools/crossings_table.py $(CROSS_LOGS) --corners $(CROSS_CORNERS) \
		--benches $(CROSS_BENCHES) --hide $(CROSS_HIDE) || rc=1; \
	exit $$rc

$(CROSS_LOGS)/%.log:
	mkdir -p $(@D)
	sh tools/crossings_run $(notdir $(*D)) $(*F) $@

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

# The model bench at one corner (MODEL_CORNER, default tt), in its own folder.
MODEL_CORNER ?= tt
model: $(CORE_GDS)
	signoff sim signoff/quarc.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

# Too long for CI: the model's agreement on cases with large answers (design review R12).
model-agreement: $(CORE_GDS)
	sh tools/model_cases
# the datasheet: a sign-off run's folder and the words its captions use
RUN          ?= build/signoff/quarc
RUN_LABEL    ?=
CONVERT_RUN  ?=
CONVERT_LABEL ?=
MODEL_RECORD ?=
MODEL_LABEL  ?=

datasheet:
	$(PYTHON) tools/datasheet.py $(RUN) --plots docs/plots --sheet docs/datasheet.md \
		$(if $(RUN_LABEL),--run-label "$(RUN_LABEL)") \
		$(if $(CONVERT_RUN),--convert-run $(CONVERT_RUN) --convert-label "$(CONVERT_LABEL)") \
		$(if $(MODEL_RECORD),--model-record $(MODEL_RECORD) --model-label "$(MODEL_LABEL)")

clean:
	rm -rf $(RTL_BUILD) $(BENCH_BUILD) $(TBENCH_BUILD) build/logic build/topsw build/layout build/flow $(CROSS_LOGS) $(TR_OUT) build/model build/model-agreement
