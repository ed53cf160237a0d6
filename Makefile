# cleat dense library: `make` builds the library and its views, `make check` tests and signs it off

PYTHON ?= python3
VENV := build/venv/cleat
HDL21 := build/venv/hdl21
# run from the working tree, so that a patched copy of the project runs its own sources
CLEAT := $(VENV)/bin/python -m cleat.cli
TIMED := scripts/timed
# the block's platform is made at run time outside the repository, one folder per clone
BLOCK_PLATFORM ?= $(or $(TMPDIR),/tmp)/cleat-platform-$(shell printf %s '$(CURDIR)' | md5sum | cut -c1-8)
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/cleat_block/base
BLOCK_REPORTS := $(BLOCK_WORK)/reports/ihp-sg13g2/cleat_block/base

DECK_FAULT := build/deck-fault
LVS_FAULT := build/lvs-fault
# the faults of one kind may leave out FAULT, so that their commands read alike and signoff runs
# that command once on the clean copy for all of them
FAULT ?= fault
# what a fault's GDS and netlists are made from
CELL_SOURCES = $(wildcard cells/*.stick tmpl/*.toml cleat/*.py)
SCHEMATIC_SOURCES = $(wildcard schematics/*.py)

.PHONY: all cells netlists extracted liberty verilog views venvs block test signoff check clean \
	drc-one-cell deck-fault-gds deck-fault lvs-one-cell lvs-fault-gds lvs-fault bench-deck bench-pairing pulse-check \
	qa qa-kit

# each view is made from the one before it, in the order that `all` lists
.NOTPARALLEL:

all: cells netlists extracted liberty verilog block

venvs: $(VENV)/.installed $(HDL21)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(HDL21)/.installed: schematics/requirements.txt
	$(PYTHON) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet -r schematics/requirements.txt
	touch $@

cells: $(VENV)/.installed
	$(CLEAT) build cells --template tmpl/dense.toml -o build/lib.gds

netlists: $(HDL21)/.installed
	$(HDL21)/bin/python schematics/netlist.py -o build/netlists

# the netlists that signoff simulates, and that cleat char characterises
extracted: cells netlists
	signoff extract signoff/cleat.toml

liberty: $(VENV)/.installed
	$(CLEAT) char -o build/liberty

verilog: $(VENV)/.installed
	$(CLEAT) views build/liberty/cleat_dense_tt.lib -o build/verilog

# the routed block: platform, OpenROAD flow from the netlist, then the cell-usage check
block: $(VENV)/.installed
	$(if $(FLOW_HOME),,$(error FLOW_HOME must name the flow folder of OpenROAD-flow-scripts))
	$(CLEAT) platform -o $(BLOCK_PLATFORM) --flow-home $(FLOW_HOME)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk PLATFORM_DIR=$(BLOCK_PLATFORM) \
		NUM_CORES=$$(nproc) FLOW_HOME=$(FLOW_HOME) > $(BLOCK_WORK)/flow.log 2>&1 \
		|| { tail -40 $(BLOCK_WORK)/flow.log; echo "make block: the flow failed; see $(BLOCK_WORK)/flow.log"; exit 1; }; \
	echo $$(( $$(date +%s) - start )) > $(BLOCK_WORK)/flow_seconds
	@test -f $(BLOCK_REPORTS)/5_route_drc.rpt && test ! -s $(BLOCK_REPORTS)/5_route_drc.rpt \
		|| { echo "make block: the detailed router left violations in $(BLOCK_REPORTS)/5_route_drc.rpt"; exit 1; }
	CLEAT_ODB=$(BLOCK_RESULTS)/6_final.odb CLEAT_USAGE=$(BLOCK_WORK)/cell_usage.txt \
		CLEAT_INSTANCES=$(BLOCK_WORK)/instances.txt \
		openroad -no_init -no_splash -exit block/cell_usage.tcl > $(BLOCK_WORK)/cell_usage.log 2>&1 \
		|| { cat $(BLOCK_WORK)/cell_usage.log; exit 1; }
	$(CLEAT) block-check $(BLOCK_WORK)/cell_usage.txt $(BLOCK_WORK)/instances.txt --lef build/lef
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_WORK)/
	@echo "cleat block: $$(awk 'NR > 1 { n += $$2 } END { print n }' $(BLOCK_WORK)/cell_usage.txt) instances," \
		"flow $$(cat $(BLOCK_WORK)/flow_seconds) s on $$(nproc) cores"

# cleat drc on one cell with no tap of its own: signoff's drc and abutment, then the library deck
drc-one-cell: $(VENV)/.installed
	$(CLEAT) drc build/gds/cleat_inv_1.gds

# a deck fault: the faulty cell, one neighbour and the tap, built alone and judged by cleat drc;
# no venv prerequisite, because signoff runs this in copies whose timestamps may differ.
# deck-fault-gds builds afresh, and deck-fault builds only what is missing or older than its
# sources, so that a planted fault's command judges the GDS that its build step has just made.
DECK_FAULT_GDS = $(DECK_FAULT)/$(FAULT)/$(FAULT).gds

deck-fault-gds:
	$(if $(CELLS),,$(error CELLS must name the faulty cell and its neighbour))
	rm -rf $(DECK_FAULT)/$(FAULT)
	$(MAKE) --no-print-directory $(DECK_FAULT_GDS)

deck-fault: $(DECK_FAULT_GDS)
	$(CLEAT) drc $(DECK_FAULT_GDS)

$(DECK_FAULT_GDS): $(CELL_SOURCES) $(DECK_FAULT)/$(FAULT)/cells
	$(if $(CELLS),,$(error CELLS must name the faulty cell and its neighbour))
	$(CLEAT) build cells --template tmpl/dense.toml --only $(CELLS) cleat_tap -o $@

# the cells of a deck fault's GDS, rewritten only when CELLS changes
$(DECK_FAULT)/$(FAULT)/cells: FORCE
	@mkdir -p $(@D)
	@echo '$(CELLS)' | cmp -s - $@ || echo '$(CELLS)' > $@

# cleat lvs on the filter with no tap of its own: signoff's lvs, then the pairing deck
lvs-one-cell: $(VENV)/.installed
	$(CLEAT) lvs build/gds/cleat_clkfilt_2.gds --schem build/netlists

# a pairing fault: the filter and the tap with their netlists, built alone and judged by cleat lvs;
# no venv prerequisite, and built afresh or when out of date, as for deck-fault-gds and deck-fault
LVS_FAULT_GDS = $(LVS_FAULT)/$(FAULT)/$(FAULT).gds
LVS_FAULT_NETLISTS = $(LVS_FAULT)/$(FAULT)/netlists/cleat_clkfilt_2.spice $(LVS_FAULT)/$(FAULT)/netlists/cleat_tap.spice

lvs-fault-gds:
	rm -rf $(LVS_FAULT)/$(FAULT)
	$(MAKE) --no-print-directory $(LVS_FAULT_GDS) $(firstword $(LVS_FAULT_NETLISTS))

lvs-fault: $(LVS_FAULT_GDS) $(LVS_FAULT_NETLISTS)
	$(CLEAT) lvs $(LVS_FAULT_GDS) --schem $(LVS_FAULT)/$(FAULT)/netlists

$(LVS_FAULT_GDS): $(CELL_SOURCES)
	$(CLEAT) build cells --template tmpl/dense.toml --only cleat_clkfilt_2 cleat_tap -o $@

$(LVS_FAULT_NETLISTS) &: $(SCHEMATIC_SOURCES)
	$(HDL21)/bin/python schematics/netlist.py -o $(LVS_FAULT)/$(FAULT)/netlists cleat_clkfilt_2 cleat_tap

# QA on the library just built: its views against each other, the routing grid and the template
qa: $(VENV)/.installed
	$(CLEAT) qa build/lib.gds --lef build/lef --lib build/liberty --verilog build/verilog

# the generic QA rules on the kit's sg13g2_stdcell; its findings are recorded in doc/kit_findings.txt,
# which signoff's rebuilt check compares with this run's
KIT_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
qa-kit: $(VENV)/.installed
	$(if $(PDK_ROOT),,$(error PDK_ROOT must name the folder that holds ihp-sg13g2))
	$(CLEAT) qa $(KIT_STDCELL) --generic-only --study build/qa/kit_findings.txt

# the library deck's time against the kit's DRC in signoff, on the same cells
bench-deck: $(VENV)/.installed
	$(VENV)/bin/python scripts/bench_deck.py build/lib.gds

# the pairing deck's time against signoff's lvs, on the filter and the tap
bench-pairing: $(VENV)/.installed
	$(VENV)/bin/python scripts/bench_pairing.py build/gds/cleat_clkfilt_2.gds build/gds/cleat_tap.gds

# refresh the committed views from a fresh build
views: cells netlists extracted liberty verilog qa-kit
	mkdir -p lef netlists liberty verilog
	cp build/lef/*.lef lef/
	cp build/netlists/*.spice netlists/
	cp build/liberty/*.lib liberty/
	cp build/verilog/*.v verilog/
	cp build/qa/kit_findings.txt doc/kit_findings.txt

# one worker a core; each test file stays on one worker (see tests/conftest.py)
test: $(VENV)/.installed
	$(VENV)/bin/pytest -q -n auto --dist loadgroup

signoff:
	signoff run signoff/cleat.toml

# the filter's min_pulse_width in Liberty against what signoff's glitch bench printed
pulse-check: $(VENV)/.installed
	$(CLEAT) pulse-check build/signoff/cleat

check:
	$(TIMED) venvs $(MAKE) --no-print-directory venvs
	$(TIMED) netlists $(MAKE) --no-print-directory netlists
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) extraction $(MAKE) --no-print-directory extracted
	$(TIMED) characterisation $(MAKE) --no-print-directory liberty
	$(TIMED) verilog $(MAKE) --no-print-directory verilog
	$(TIMED) block $(MAKE) --no-print-directory block
	$(TIMED) pytest $(MAKE) --no-print-directory test
	$(TIMED) drc-one-cell $(MAKE) --no-print-directory drc-one-cell
	$(TIMED) lvs-one-cell $(MAKE) --no-print-directory lvs-one-cell
	$(TIMED) qa $(MAKE) --no-print-directory qa
	$(TIMED) qa-kit $(MAKE) --no-print-directory qa-kit
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) pulse-check $(MAKE) --no-print-directory pulse-check
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

FORCE:
