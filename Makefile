SPEC ?= specs/stup.toml
PYTHON ?= python3
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
SIGNOFF = signoff/stup.toml

.PHONY: all setup size netlist benches update layout signoff test studies resistor-tc clean

all: setup size netlist layout

setup:
	$(PYTHON) -c "import numpy, scipy, sympy, jinja2, spicelib, gdstk, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -e ".[test]"
	@for tool in ngspice magic netgen klayout signoff patch; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

size:
	$(PYTHON) -m basalt size $(SPEC)

netlist benches: build/stup/sizes.json
	$(PYTHON) -m basalt netlist

build/stup/sizes.json:
	$(PYTHON) -m basalt size $(SPEC)

update: netlist
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/

layout:
	$(PYTHON) -m basalt.layout stup_bias

signoff: layout netlist
	signoff run -j $(JOBS) $(SIGNOFF)

test: layout netlist
	$(PYTHON) -m pytest -q
	signoff run -j $(JOBS) $(SIGNOFF)

studies: resistor-tc

resistor-tc:
	$(PYTHON) -m basalt.studies.resistor_tc

clean:
	rm -rf build
