# ------------------------------------------------------------------------------
# Makefile   Build and check of the ONSET library
# ------------------------------------------------------------------------------

SHELL       := /bin/bash
,           := ,
.SHELLFLAGS := -eo pipefail -c

PYTHON      ?= python3
PYTHON_EXE  ?= python3
BUILD       := build
CELLS       := hvfill_1 hvfill_2 hvinv_x1 hvtap hvth12_x1 hvth22_x1 hvthxor_x1 hvtie
# test cases of the synthesiser that solve within their goal (tests/misses
# lists the others, which only the tests run)
CASES       := nand2 nand2_uneven nor2 nand3 nor3 buffer and3 th12_probe th22_probe folded_inverter nand2_one_z \
               site_left site_right reg_one_rail

# z3 releases differ in rlimit use and in which of two equal layouts they
# return, so the wheel is pinned and a second one serves the refusal test
Z3_PIN      := 4.13.3.0
Z3_OTHER    := 4.13.4.0
Z3_VENV     := $(BUILD)/venv-z3
Z3_OTHER_VENV := $(BUILD)/venv-z3-other
Z3_DIR       = $(shell $(Z3_VENV)/bin/python -c 'import z3, os; print(os.path.dirname(z3.__file__))')
Z3_OTHER_DIR = $(shell $(Z3_OTHER_VENV)/bin/python -c 'import z3, os; print(os.path.dirname(z3.__file__))')

# klayout-pex needs Python 3.12 or later, which Debian's python3.13 gives
KPEX_PIN    := 0.6.12
KPEX_PYTHON ?= /usr/bin/python3.13
KPEX_VENV   := $(BUILD)/venv-kpex
KPEX_CELLS   = $(shell $(PYTHON) benches/kpex_logic.py --logic-cells $(CELLS))

# characterisation corners, and one ngspice run per core
TYPICAL     := typ_3p30V_25C
SLOW        := slow_3p00V_125C
JOBS        ?= $(shell nproc)

SYNTH_DIR   := $(BUILD)/synth
SYNTH       := $(SYNTH_DIR)/onset-synth
ROW         := tech/row.toml

# Every solve appends its start and its result here, also those of the ctest
# scratch folders and of signoff's fault copies, which inherit the path.
ONSET_SOLVE_LOG ?= $(abspath $(BUILD))/solves.log
export ONSET_SOLVE_LOG
# limit on the sum of rlimit units over all solves of one make check
RLIMIT_TOTAL := 800000000

# step NAME, COMMAND: run and print the elapsed time; a failed step stops
# make even where COMMAND is an && list, which -e alone lets through
define step
	@echo "==> $(1)"; start=$$(date +%s); $(2) || exit 1; echo "==> $(1): $$(( $$(date +%s) - start )) s"
endef

.PHONY: all synth site cells cases extract kpex char verilog decks views datasheets test context signoff cases-signoff check clean

# ---- Library -----------------------------------------------------------------

all: cells site cases verilog

$(Z3_VENV)/.done:
	$(call step,z3 wheel $(Z3_PIN),$(PYTHON) -m venv $(Z3_VENV) && $(Z3_VENV)/bin/pip install -q z3-solver==$(Z3_PIN))
	@touch $@

$(Z3_OTHER_VENV)/.done:
	$(call step,z3 wheel $(Z3_OTHER) for tests,$(PYTHON) -m venv $(Z3_OTHER_VENV) && $(Z3_OTHER_VENV)/bin/pip install -q z3-solver==$(Z3_OTHER))
	@touch $@

synth: $(Z3_VENV)/.done $(Z3_OTHER_VENV)/.done
	$(call step,build onset-synth,cmake -S synth -B $(SYNTH_DIR) -Wno-dev -DZ3_WHEEL_DIR=$(Z3_DIR) -DZ3_OTHER_WHEEL_DIR=$(Z3_OTHER_DIR) \
	  -DONSET_REPORT_DIR=$(abspath $(BUILD))/reports > /dev/null && cmake --build $(SYNTH_DIR) -j2)

site: synth
	@mkdir -p $(BUILD)/tech
	$(call step,site LEF and tracks,$(SYNTH) --row $(ROW) --site-lef $(BUILD)/tech/onset_site.lef --tracks $(BUILD)/tech/tracks.tcl)

# one solve per cell, two at a time; each prints its elapsed time
cells: synth
	$(call step,synthesis of $(words $(CELLS)) cells,$(MAKE) --no-print-directory -j2 $(CELLS:%=cell-%))

# A fault build makes one cell, after the synthesiser in a folder of its own
# (SYNTH_DIR), because a copied CMake cache still names the original sources.
# The report line is kept in reports/ for the goal tests.
cell-%:
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/reports; start=$$EPOCHREALTIME; \
	$(SYNTH) --row $(ROW) --cell cells/$*/$*.layout.toml --gds $(BUILD)/gds/$*.gds --lef $(BUILD)/lef/$*.lef \
	  | tee $(BUILD)/reports/$*.txt; \
	awk -v cell=$* -v start=$$start -v end=$$EPOCHREALTIME 'BEGIN { printf "==> cell %s: %.1f s\n", cell, end - start }'

cases: synth
	@mkdir -p $(BUILD)/cases/gds $(BUILD)/cases/lef $(BUILD)/reports
	@for case in $(CASES); do \
	  echo "==> case $$case"; start=$$EPOCHREALTIME; \
	  $(SYNTH) --row $(ROW) --cell tests/cases/$$case.layout.toml --gds $(BUILD)/cases/gds/$$case.gds --lef $(BUILD)/cases/lef/$$case.lef \
	    | tee $(BUILD)/reports/$$case.txt; \
	  awk -v case=$$case -v start=$$start -v end=$$EPOCHREALTIME 'BEGIN { printf "==> case %s: %.1f s\n", case, end - start }'; \
	done

# ---- Characterisation --------------------------------------------------------

# the netlists that signoff's own checks simulate
extract: cells
	$(call step,extraction,signoff extract signoff/onset.toml $(CELLS) > /dev/null)

# klayout-pex netlists of the cells with logic, two extractions at a time
$(KPEX_VENV)/.done:
	$(call step,klayout-pex $(KPEX_PIN),$(KPEX_PYTHON) -m venv $(KPEX_VENV) && $(KPEX_VENV)/bin/pip install -q klayout-pex==$(KPEX_PIN))
	@touch $@

kpex: $(KPEX_VENV)/.done cells
	@test -n "$(KPEX_CELLS)" || { echo "kpex: no cell with logic in CELLS"; exit 1; }
	$(call step,klayout-pex netlists of $(words $(KPEX_CELLS)) cells,$(MAKE) --no-print-directory -j2 $(KPEX_CELLS:%=kpex-%))

kpex-%:
	@rm -rf $(BUILD)/kpex/run/$*; mkdir -p $(BUILD)/kpex/run; start=$$EPOCHREALTIME; \
	$(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --gds $(BUILD)/gds/$*.gds --cell $* --2.5D --mode CC --threads 1 \
	  --out_dir $(BUILD)/kpex/run/$* > $(BUILD)/kpex/run/$*.log 2>&1 || { tail -20 $(BUILD)/kpex/run/$*.log; exit 1; }; \
	cp $(BUILD)/kpex/run/$*/$*__$*/$*_k25d_pex_netlist.spice $(BUILD)/kpex/$*.spice; \
	awk -v cell=$* -v start=$$start -v end=$$EPOCHREALTIME 'BEGIN { printf "==> klayout-pex %s: %.1f s\n", cell, end - start }'

# characterise CORNER: one Liberty, its ngspice runs shared among JOBS workers
characterise = $(PYTHON) char/characterise.py --corner $(1) --cells $(CELLS) --jobs $(JOBS) --run $(BUILD)/char \
	--liberty $(BUILD)/lib/onset_$(1).lib

char: extract
	$(call step,characterisation at $(TYPICAL),$(call characterise,$(TYPICAL)))
	$(call step,characterisation at $(SLOW),$(call characterise,$(SLOW)))

verilog: char
	$(call step,Verilog models,$(PYTHON) char/verilog.py --liberty $(BUILD)/lib/onset_$(TYPICAL).lib --out $(BUILD)/verilog --cells $(CELLS))

# bench decks of the library's sleep-gated cells, from char/char.toml, the
# library of signoff/onset.toml and the CDL
decks:
	$(PYTHON) benches/sleep.py null_phase --deck benches/null_phase.sp
	$(PYTHON) benches/sleep.py sleep_leakage --deck benches/sleep_leakage.sp

# refresh the committed generated views from the build
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/tech/onset_site.lef $(BUILD)/tech/tracks.tcl tech/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# cell datasheets from the committed Liberty and LEF and from the bench runs of
# the last signoff run; RUN names the run that made the Liberty and BENCH_RUN
# the signoff run. Both reach the script through the environment so that the
# shell never reads them as commands.
export RUN BENCH_RUN
datasheets:
	$(PYTHON) char/datasheet.py --cells $(CELLS) --run "$$RUN" --bench-run "$$BENCH_RUN" --out doc/cells

# ---- Block -------------------------------------------------------------------

# The routed block onset_core. BLOCK_UTILISATION and BLOCK_THREADS reach the
# flow through the environment, and BLOCK_COUNTS passes counts to the
# generator (for example BLOCK_COUNTS="--th12 20 --thxor 16").
BLOCK_DIR         := $(BUILD)/block
BLOCK_UTILISATION ?= 0.6
BLOCK_THREADS     ?= 2
BLOCK_COUNTS      ?=
export BLOCK_UTILISATION BLOCK_THREADS

.PHONY: block

block: cells site char
	@mkdir -p $(BLOCK_DIR)
	$(call step,onset_core netlist,$(PYTHON) block/gen_core.py $(BLOCK_COUNTS) --lef $(BUILD)/lef --out $(BLOCK_DIR)/onset_core.v)
	$(call step,onset_core place and route,BLOCK_RUN=$(BLOCK_DIR) BLOCK_VERILOG=$(BLOCK_DIR)/onset_core.v \
	  openroad -exit -no_init block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 \
	  || { tail -40 $(BLOCK_DIR)/flow.log; false; }; grep -E '^(==>|flow:)|Number of violations' $(BLOCK_DIR)/flow.log)
	$(call step,onset_core GDS,$(PYTHON_EXE) block/stream.py --def $(BLOCK_DIR)/onset_core.def --cell-lef $(BUILD)/lef \
	  --cell-gds $(BUILD)/gds --out $(BLOCK_DIR)/onset_core.gds)
	$(call step,onset_core taps and row ends,$(PYTHON_EXE) -B block/check_rows.py --def $(BLOCK_DIR)/onset_core.def \
	  --lef $(BUILD)/lef/*.lef)
	$(call step,Via1 access points in onset_core,$(PYTHON) -B block/access_points.py --odb $(BLOCK_DIR)/onset_core.odb \
	  --scratch $(BLOCK_DIR)/access_points_block)
	$(call step,Via1 access points of every cell,$(PYTHON) -B block/access_points.py --cells \
	  --lef $(BUILD)/tech/onset_site.lef $(BUILD)/lef/*.lef --scratch $(BLOCK_DIR)/access_points_cells)

# ---- Checks ------------------------------------------------------------------

test: all kpex
# Listed misses run first, so that the gating summary is the last one printed.
	$(call step,listed misses (tests/misses),PYTHON_EXE=$(PYTHON_EXE) ctest --test-dir $(BUILD)/synth --output-on-failure -j2 -L miss || echo "listed misses still fail")
	$(call step,listed miss char.register_hand,PYTHONPATH=char:char/tests $(PYTHON) -B char/tests/register_hand.py || echo "listed miss still fails")
	$(call step,unit tests,PYTHON_EXE=$(PYTHON_EXE) ctest --test-dir $(BUILD)/synth --output-on-failure -j2 -LE miss)
	$(call step,characteriser tests,PYTHONPATH=char $(PYTHON) -B -m unittest discover -s char/tests)
	$(call step,bench tests,$(PYTHON) -B -m unittest discover -s benches/tests)
	$(call step,block tests,PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -B -m unittest discover -s block/tests)

# area and delay beside the kit's cells, report only
context: all
	$(call step,context,$(PYTHON) benches/context.py --lib $(BUILD)/lib/onset_$(TYPICAL).lib --lef $(BUILD)/lef)

signoff: all kpex block
	$(call step,signoff run,signoff run signoff/onset.toml)

# the kit's DRC and LVS, abutment and LEF of the synthesiser's test cases
cases-signoff: all
	$(call step,signoff of the test cases,signoff run signoff/cases.toml --only drc$(,)lvs$(,)abutment$(,)lef)

# The log is emptied first, so that its sum covers this run alone. One make
# below builds all once for every step, so that each cell is solved once.
check:
	@mkdir -p $(dir $(ONSET_SOLVE_LOG)); : > $(ONSET_SOLVE_LOG)
	@$(MAKE) --no-print-directory test context signoff cases-signoff
	$(call step,rlimit of all solves,$(PYTHON) synth/budget.py --limit $(RLIMIT_TOTAL) \
	  $(addprefix --expect ,$(CELLS) $(CASES)) $(ONSET_SOLVE_LOG))

clean:
	rm -rf $(BUILD)/synth $(BUILD)/fault-synth $(BUILD)/gds $(BUILD)/lef $(BUILD)/tech $(BUILD)/cases $(BUILD)/signoff \
	  $(BUILD)/extracted $(BUILD)/kpex $(BUILD)/char $(BUILD)/lib $(BUILD)/verilog $(BUILD)/reports $(BUILD)/solves.log \
	  $(BUILD)/block
