# pisgrid

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

.PHONY: setup lock build gds antenna layout-check pictures test dac clean

setup: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

lock:
	rsync -rl --exclude pending ../shared/lock/ .

build: gds

gds: $(STAMP)
	$(PY) -m pisgrid.blocks.dac_unit build/gds/dac_unit.gds
	$(PY) -m pisgrid.blocks.dac_array build/gds/dac_array.gds
	$(PY) -m pisgrid.blocks.dac_slice build/gds/dac_slice.gds
	$(PY) -m pisgrid.blocks.dac_bias build/gds/dac_bias.gds
	$(PY) -m pisgrid.blocks.dac8 build/gds/dac8.gds
	$(PY) -m pisgrid.primitives.unit_array unit_array_4x4 build/gds/unit_array_4x4.gds

antenna: build
	$(PY) -m pisgrid.checks.antenna build/gds/*.gds

layout-check: build
	$(PY) -m pisgrid.checks.layout build/gds/dac_array.gds --cell dac_array --units 8 --segments 4
	$(PY) -m pisgrid.checks.layout build/gds/unit_array_4x4.gds --cell unit_array_4x4 --units 4 --segments 4
	$(PY) -m pisgrid.checks.layout build/gds/dac8.gds --cell dac8 --units 8 --segments 4

pictures: build
	$(PY) -m pisgrid.pictures docs/img build/gds/*.gds

test: $(STAMP)
	$(PY) -m pytest -q

dac: build
	signoff run signoff/dac.toml
	signoff run signoff/dac_c.toml

clean:
	rm -rf build

.PHONY: sizing
sizing: $(STAMP)
	$(PY) benches/sizing/run.py

.PHONY: array-drop
array-drop: build
	$(PY) benches/array_drop.py

.PHONY: edges
edges: $(STAMP)
	$(PY) benches/edges/run.py

.PHONY: bus-resistance
bus-resistance: build
	$(PY) benches/bus_resistance.py

.PHONY: dwa dwa-bench
dwa: $(STAMP)
	$(PY) -m pisgrid.measure.dwa synth

dwa-bench: $(STAMP)
	$(PY) -m pisgrid.measure.dwa bench

.PHONY: edge-sample
edge-sample: build
	signoff sim signoff/dac_c.toml step_sample --corner tt
	signoff sim signoff/dac_c.toml sndr --corner tt
	signoff sim signoff/dac_c.toml step --corner tt
	$(PY) benches/sndr/compare.py

.PHONY: mismatch-forms
mismatch-forms: build
	$(PY) benches/mismatch_forms.py

.PHONY: loop
loop: $(STAMP)
	$(PY) -m pisgrid.loop.study
