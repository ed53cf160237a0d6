# cleat dense library: `make` builds the library and its views, `make check` tests and signs it off

PYTHON ?= python3
VENV := build/venv/cleat
HDL21 := build/venv/hdl21
CLEAT := $(VENV)/bin/cleat
TIMED := scripts/timed

.PHONY: all cells netlists extracted liberty verilog views venvs test signoff check clean

# each view is made from the one before it, in the order that `all` lists
.NOTPARALLEL:

all: cells netlists extracted liberty verilog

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

# refresh the committed views from a fresh build
views: all
	mkdir -p lef netlists liberty verilog
	cp build/lef/*.lef lef/
	cp build/netlists/*.spice netlists/
	cp build/liberty/*.lib liberty/
	cp build/verilog/*.v verilog/

test: $(VENV)/.installed
	$(VENV)/bin/pytest -q

signoff:
	signoff run signoff/cleat.toml

check:
	$(TIMED) venvs $(MAKE) --no-print-directory venvs
	$(TIMED) netlists $(MAKE) --no-print-directory netlists
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) extraction $(MAKE) --no-print-directory extracted
	$(TIMED) characterisation $(MAKE) --no-print-directory liberty
	$(TIMED) verilog $(MAKE) --no-print-directory verilog
	$(TIMED) pytest $(MAKE) --no-print-directory test
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
