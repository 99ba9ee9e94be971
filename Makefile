PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PY)
CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.cdl))))
SIGNOFF := signoff run signoff/op12.toml

.PHONY: all venv cells views signoff test clean

all: cells signoff

# The venv holds the pinned packages only; the project runs from this tree, so that a copy of the tree runs
# its own code with the same venv.
$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

cells: | $(PY)
	$(RUN) -m optal build $(CELLS)

# Committed views are refreshed only here, so that signoff's rebuilt check compares two files.
views: cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

signoff:
	$(SIGNOFF)

test: | $(PY)
	$(RUN) -m pytest -q

clean:
	rm -rf build
