# basalt-sizer

basalt-sizer sizes, draws and signs off a sub-microampere start-up regulator (STUP) on the SkyWater SKY130 process with its 5 V devices. A STUP powers an SoC for its first microseconds, until the band-gap and the main regulator have settled. The tool turns a specification file into sized netlists, ngspice benches, gdstk layouts and sign-off results. The circuit follows the new regulator of the start-up regulators thesis ("Design and verification of low quiescent current, general purpose, start-up regulators for SoC", chapter 6).

The first cell is the bias reference `stup_bias`, a beta multiplier with its start-up circuit and power-down switches. Its data sheet is [doc/stup_bias.md](doc/stup_bias.md). The whole block `stup` adds the reference diode and divider, the OTA with its push-pull stage and the pass device. Its DC design and its loop are described in [doc/stup.md](doc/stup.md). The sizing reads device tables that the tool builds from the kit's models, described in [doc/characterisation.md](doc/characterisation.md).

## Requirements

| Tool | Use |
| --- | --- |
| Python 3.11 with numpy, scipy, sympy, jinja2, spicelib, gdstk and pytest | sizing, netlists, layout, tests |
| ngspice 45 | every simulation, one thread a run |
| Magic and netgen | extraction and LVS inside `signoff` |
| KLayout | DRC inside `signoff` |
| OpenVAF | Verilog-A views (not built yet) |
| SKY130 process kit `sky130A` under `$PDK_ROOT` | models, layer map, rule decks |
| `signoff` | the project's sign-off |

`signoff` is the sign-off command of this project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

Two commands do everything.

    make        # use python3.11 or a .venv made from it, then characterise, size, write netlists and benches, and draw the layout
    make test   # run the tests and the whole sign-off

`make` runs the tool with `python3.11` when that interpreter imports the packages of the requirements. Otherwise it creates the virtual environment `.venv` from `python3.11`, installs the packages there, and uses `.venv` from then on. Another interpreter is given with `make PYTHON=/path/to/python`.

The default specification is `specs/stup.toml`. Another one is chosen with `make SPEC=specs/other.toml`.

| Target | Result |
| --- | --- |
| `make char` | the device tables in `char/` and `doc/characterisation.md`, all corners in parallel |
| `make char-benchmark` | the run-time comparison of `doc/characterisation.md` |
| `make size` | `build/stup/sizes.json` and the sizing tables of the bias cell, the whole block and its loop on the terminal |
| `make netlist` | `build/cells/*.spice` and `build/benches/*.sp` from the Jinja2 templates |
| `make update` | copies the netlists and benches just written over the committed ones in `cells/` and `benches/` |
| `make layout` | `build/gds/stup_bias.gds` |
| `make signoff` | `signoff run -j N signoff/stup.toml`, report in `build/signoff/stup/` |
| `make resistor-tc` | `doc/resistor_tc.md`, the bias current, supply current and start-up with a resistor that carries the model card's TC |
| `make dividers` | `doc/dividers.md`, the three output dividers on the kit's devices |
| `make startup-ramps` | `doc/startup_ramps.md`, the bias start-up over supply ramps of 1 ns to 100 ms, outside CI |

The committed netlists and benches in `cells/` and `benches/` are generated files. Sign-off compares them with the ones that `make netlist` writes, so a change of the specification or of a template is followed by `make update`. The tables in `char/` and the characterisation report are generated too. `make test` builds them again under `build/char/`, and sign-off compares them with the committed ones, so a change of the characterisation is followed by `make char`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `basalt/` | the Python package: specification reader, sizing, netlists, layout, studies |
| `templates/` | Jinja2 templates of cells and benches |
| `specs/` | specification files |
| `char/` | device tables and weak-inversion fits, generated |
| `cells/`, `benches/` | generated SPICE, committed |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases/` for the project's inputs, `tests/fixtures/` for files from elsewhere and `tests/faults/` for planted faults |
| `doc/` | data sheets, design review table and studies |
