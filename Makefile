PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PY)
LIBRARY := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.cdl))))
CELLS := $(LIBRARY)
CONFIG := signoff/op12.toml
WORKERS ?= $(shell nproc)
TYPICAL := build/lib/op12_tt_027C_1v80.lib
DATASHEETS ?= doc/datasheets
MAPS ?= flow/chain_maps.toml
STAMPS := build/stamps
PACKAGE := $(shell find optal -name '*.py')

.PHONY: all venv cells extract kit-extract lib lib-ff verilog block proof block-routed chain maps views signoff datasheets \
	test clean

all: cells extract lib lib-ff verilog proof block-routed chain signoff

# The venv holds the pinned packages only; the project runs from this tree, so that a copy of the tree runs
# its own code with the same venv.
$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

# A fault copy may remake one cell (CELLS=NAME); only a build of the whole library marks the cells as made.
cells: | $(PY)
	$(RUN) -m optal build $(CELLS)
	@$(if $(filter-out $(CELLS),$(LIBRARY)),:,mkdir -p $(STAMPS) && touch $(STAMPS)/cells)

extract:
	signoff extract $(CONFIG)
	@mkdir -p $(STAMPS) && touch $(STAMPS)/extract

lib: | $(PY)
	@start=$$(date +%s); $(RUN) -m optal lib tt_027C_1v80 ss_125C_1v60 --workers $(WORKERS) && \
	echo "make lib took $$(( $$(date +%s) - start )) s"

lib-ff: | $(PY)
	@start=$$(date +%s); $(RUN) -m optal lib ff_n40C_1v95 --workers $(WORKERS) && \
	echo "make lib-ff took $$(( $$(date +%s) - start )) s"

verilog: | $(PY)
	$(RUN) -m optal verilog --liberty $(TYPICAL)

# The chain of proof blocks reads the committed Liberty and LEF views, as a user of the library would.
block: | $(PY)
	@start=$$(date +%s); $(RUN) -m optal.block.generate --maps $(MAPS) && \
	echo "make block took $$(( $$(date +%s) - start )) s"

proof: block
	@start=$$(date +%s); $(RUN) -m optal.block.proof; status=$$?; \
	echo "make proof took $$(( $$(date +%s) - start )) s"; exit $$status

# The routed block keeps the proved netlist, and reads the cells' GDS from build/gds.
block-routed: block
	@start=$$(date +%s); openroad -no_init -exit flow/block.tcl && \
	echo "make block-routed took $$(( $$(date +%s) - start )) s"

# The chain bench: the routed block's SPEF, OpenSTA at every corner, and the ngspice deck that signoff runs.
chain: block-routed | $(PY)
	@start=$$(date +%s); openroad -no_init -exit flow/parasitics.tcl && $(RUN) -m optal.block.chain && \
	echo "make chain took $$(( $$(date +%s) - start )) s"
	@mkdir -p $(STAMPS) && touch $(STAMPS)/chain

# The maps of the word between the chain's blocks are a design choice, committed in flow/chain_maps.toml with the
# ranking that chose them. This ranks every block's transitions again on the chain that make chain last built.
maps: | $(PY)
	@start=$$(date +%s); $(RUN) -m optal.block.align --workers $(WORKERS) && \
	echo "make maps took $$(( $$(date +%s) - start )) s"

# Committed views are refreshed only here, so that signoff's rebuilt check compares two files.
views:
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/

# Datasheets simulate each cell beside the nearest kit cell, both extracted, in one run.
kit-extract: | $(PY)
	signoff extract $(CONFIG) $$($(RUN) -m optal.report.datasheet --kit-names) --to build/extracted/kit \
		--out build/report/extract
	@mkdir -p $(STAMPS) && touch $(STAMPS)/kit-extract

datasheets: kit-extract
	@start=$$(date +%s); $(RUN) -m optal.report.datasheet --out $(DATASHEETS) && \
	echo "make datasheets took $$(( $$(date +%s) - start )) s"

signoff:
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

# Some tests simulate the extracted cells and kit cells, or read the routed chain. The test command reads what make
# built and remakes a step only where its stamp is missing or older than what the step reads. The datasheet bench
# runs here too, into build/, so that it cannot break unseen.
$(STAMPS)/cells: $(PACKAGE) $(wildcard tech/* cells/*/*) | $(PY)
	$(MAKE) cells

$(STAMPS)/extract: $(STAMPS)/cells
	$(MAKE) extract

$(STAMPS)/kit-extract: $(STAMPS)/cells optal/report/datasheet.py
	$(MAKE) kit-extract

$(STAMPS)/chain: $(STAMPS)/cells $(PACKAGE) $(wildcard flow/* lef/*.lef lib/*.lib)
	$(MAKE) chain

test: $(STAMPS)/cells $(STAMPS)/extract $(STAMPS)/kit-extract $(STAMPS)/chain | $(PY)
	@start=$$(date +%s); $(RUN) -m optal.report.datasheet --out build/datasheets && \
	echo "the datasheet bench took $$(( $$(date +%s) - start )) s"
	$(RUN) -m pytest -q

clean:
	rm -rf build
