SPEC ?= specs/stup.toml
PYTHON ?= python3.11
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
SIGNOFF = signoff/stup.toml
PACKAGES = numpy, scipy, sympy, jinja2, spicelib, gdstk, pytest

# Looked up again for every recipe, so the targets that follow setup in the same run use the .venv it made.
INTERPRETER = $(shell test -x .venv/bin/python && echo .venv/bin/python || echo $(PYTHON))

.PHONY: all setup char char-rebuild char-benchmark size netlist benches update layout signoff test studies resistor-tc startup-ramps dividers clean

all: setup char size netlist layout

setup:
	@if [ ! -x .venv/bin/python ] && ! $(PYTHON) -c "import $(PACKAGES)" 2>/dev/null; then \
		command -v $(PYTHON) >/dev/null || { echo "make setup: $(PYTHON) not found, basalt-sizer needs Python 3.11 (another one is given with make PYTHON=...)" >&2; exit 1; }; \
		echo "$(PYTHON) -m venv .venv"; \
		$(PYTHON) -m venv .venv || { rm -rf .venv; exit 1; }; \
	fi
	@if [ -x .venv/bin/python ] && ! .venv/bin/python -c "import $(PACKAGES)" 2>/dev/null; then \
		echo ".venv/bin/python -m pip install -e .[test]"; \
		.venv/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"; \
	fi
	@for tool in ngspice magic netgen klayout signoff patch; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

char:
	$(INTERPRETER) -m basalt char --spec $(SPEC) --jobs $(JOBS)

char-rebuild:
	$(INTERPRETER) -m basalt char --spec $(SPEC) --jobs $(JOBS) --tables build/char/tables --runs build/char/runs \
		--report build/char/doc/characterisation.md

char-benchmark:
	$(INTERPRETER) -m basalt char --spec $(SPEC) --jobs $(JOBS) --benchmark

size:
	$(INTERPRETER) -m basalt size $(SPEC) --jobs $(JOBS)

netlist benches: build/stup/sizes.json
	$(INTERPRETER) -m basalt netlist

build/stup/sizes.json:
	$(INTERPRETER) -m basalt size $(SPEC) --jobs $(JOBS)

update: netlist
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/

layout:
	$(INTERPRETER) -m basalt.layout stup_bias

signoff: layout netlist char-rebuild
	signoff run -j $(JOBS) $(SIGNOFF)

test: layout netlist char-rebuild
	$(INTERPRETER) -m pytest -q
	signoff run -j $(JOBS) $(SIGNOFF)

studies: resistor-tc startup-ramps dividers

resistor-tc:
	$(INTERPRETER) -m basalt.studies.resistor_tc

startup-ramps:
	$(INTERPRETER) -m basalt.studies.startup_ramps

dividers: build/stup/sizes.json
	$(INTERPRETER) -m basalt.studies.dividers

clean:
	rm -rf build
