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
#   make convert the main job: one run of the whole converter at the typical
#                corner (sixteen DC inputs), through signoff sim
#   make topsw-layout  draw the top-plate reset (layout/topsw.py, klayout.db)
#                at w = 0.42 and w = 3 into build/topsw and run its
#                development configuration layout/topsw_check.toml (DRC in
#                both decks, LVS, extraction, tp capacitance; KLayout on one
#                thread)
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

.PHONY: all layout plots logic test convert topsw-layout clean

CORE_GDS     := build/layout/cdac_core.gds

all: $(SAR_SO) $(SEARCH_SO) $(CORE_GDS)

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

$(SEARCH_SO): rtl/sar.sv rtl/sar_cosim.sv benches/include/search.sv benches/include/search_cosim.sv
	rm -rf $(BENCH_BUILD)
	mkdir -p $(BENCH_BUILD)
	ln -s ../../benches/include/search_cosim.sv $(BENCH_BUILD)/search_cosim.v
	cd $(BENCH_BUILD) && ngspice vlnggen -- -sv -Wall --top-module search_cosim \
		-j $(VERILATOR_JOBS) ../../rtl/sar.sv ../../rtl/sar_cosim.sv ../../benches/include/search.sv \
		search_cosim.v
	test -f $@

logic:
	sh benches/logic/run

test: logic
	$(PYTHON) tests/run.py

convert: all
	signoff sim signoff/quarc.toml convert --corner tt

topsw-layout:
	rm -rf build/topsw
	$(KLAYOUT_PYTHON) layout/topsw.py build/topsw
	signoff run layout/topsw_check.toml -j 1

clean:
	rm -rf $(RTL_BUILD) $(BENCH_BUILD) build/logic build/topsw build/layout
