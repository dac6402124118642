PYTHON := .venv/bin/python
HDL21 := .venv-hdl21/bin/python
export PYTHONPATH := $(CURDIR)

BLOCK_CELLS := ota bias gyrator
PASSIVE_CELLS := cap_c res_rd res_rz res_divider

.PHONY: all venv netlists layouts primitives commit-netlists decks sizing compare-gm check-layout \
	signoff-gyrator signoff-primitives pytest test clean

all: netlists layouts signoff-gyrator

# ENVIRONMENTS
# The interpreter is chosen in the recipe, not in $(shell), so that a missing one stops make.
NEW_VENV = base=$$(sh tools/python.sh) && "$$base" -m venv

venv: .venv/done .venv-hdl21/done

.venv/done: requirements.txt
	$(NEW_VENV) .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

.venv-hdl21/done: requirements-hdl21.txt
	$(NEW_VENV) .venv-hdl21
	.venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

# VIEWS
netlists: venv
	$(HDL21) blocks/gyrator/netlist.py build/netlists $(BLOCK_CELLS) $(PASSIVE_CELLS)

layouts: venv
	$(PYTHON) -m blocks.gyrator.layout build/gds
	$(PYTHON) -m blocks.gyrator.bias_layout build/gds
	$(PYTHON) -m blocks.gyrator.passive_layout build/gds

decks: venv
	$(PYTHON) benches/gyrator_decks.py
	$(PYTHON) benches/crossing_decks.py
	$(PYTHON) benches/range_decks.py

primitives: venv
	$(HDL21) -m jerboa.build_primitives netlists
	$(PYTHON) -m jerboa.build_primitives gds

commit-netlists: netlists
	mkdir -p netlists
	for cell in $(BLOCK_CELLS) $(PASSIVE_CELLS); do cp build/netlists/$$cell.spice netlists/; done

# sizing reads the measured spread of the last gyrator sign-off
sizing: netlists
	$(PYTHON) -m blocks.gyrator.sizing

compare-gm: netlists layouts
	$(PYTHON) -m blocks.gyrator.compare_gm

check-layout: layouts primitives netlists
	$(PYTHON) -m jerboa.checks all

# SIGN-OFF
signoff-gyrator: netlists layouts
	signoff run signoff/gyrator.toml

signoff-primitives: primitives netlists layouts
	signoff run signoff/primitives.toml

pytest: venv netlists primitives
	$(PYTHON) -m pytest -q tests

test: pytest check-layout signoff-primitives signoff-gyrator sizing compare-gm

clean:
	rm -rf build
