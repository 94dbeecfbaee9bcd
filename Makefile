SPEC ?= specs/stup.toml
PYTHON ?= python3
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
SIGNOFF = signoff/stup.toml

.PHONY: all setup char char-rebuild char-benchmark size netlist benches update layout signoff test studies resistor-tc startup-ramps dividers clean

all: setup char size netlist layout

setup:
	$(PYTHON) -c "import numpy, scipy, sympy, jinja2, spicelib, gdstk, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -e ".[test]"
	@for tool in ngspice magic netgen klayout signoff patch; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

char:
	$(PYTHON) -m basalt char --spec $(SPEC) --jobs $(JOBS)

char-rebuild:
	$(PYTHON) -m basalt char --spec $(SPEC) --jobs $(JOBS) --tables build/char/tables --runs build/char/runs \
		--report build/char/doc/characterisation.md

char-benchmark:
	$(PYTHON) -m basalt char --spec $(SPEC) --jobs $(JOBS) --benchmark

size:
	$(PYTHON) -m basalt size $(SPEC) --jobs $(JOBS)

netlist benches: build/stup/sizes.json
	$(PYTHON) -m basalt netlist

build/stup/sizes.json:
	$(PYTHON) -m basalt size $(SPEC) --jobs $(JOBS)

update: netlist
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/

layout:
	$(PYTHON) -m basalt.layout stup_bias

signoff: layout netlist char-rebuild
	signoff run -j $(JOBS) $(SIGNOFF)

test: layout netlist char-rebuild
	$(PYTHON) -m pytest -q
	signoff run -j $(JOBS) $(SIGNOFF)

studies: resistor-tc startup-ramps dividers

resistor-tc:
	$(PYTHON) -m basalt.studies.resistor_tc

startup-ramps:
	$(PYTHON) -m basalt.studies.startup_ramps

dividers: build/stup/sizes.json
	$(PYTHON) -m basalt.studies.dividers

clean:
	rm -rf build
