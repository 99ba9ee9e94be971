PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.cdl))))
SIGNOFF := signoff run signoff/op12.toml

.PHONY: all cells views signoff test clean

all: cells signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

cells: $(PY)
	$(PY) -m optal build $(CELLS)

# Committed views are refreshed only here, so that signoff's rebuilt check compares two files.
views: cells
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

signoff:
	$(SIGNOFF)

test: $(PY)
	$(PY) -m pytest -q

clean:
	rm -rf build
