# Erita: the commands its users run (specification, "The IP"). Each target checks what it
# needs and fails with a clear message when a tool or file is missing.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/erita.toml
TEMP ?= 25
CORNER ?= typical
OSR ?= 128
I ?= 1.5u

.PHONY: help check-tools check-python tables sizes sim curvature model testmode core gds layout test pytest signoff swings

help:
	@echo "make sim [TEMP=25] [CORNER=typical]   whole modulator on transistors, 256 counted clocks at 2 MHz: sinc2 density (about 37 min)"
	@echo "make test                              unit tests, then signoff run on every configuration in signoff/"
	@echo "make tables                            gm/ID and delay tables of sg13_hv (ngspice sweeps)"
	@echo "make sizes                             OTA and bias sizes from the tables (spice/sizes/)"
	@echo "make curvature                         the fixed curvature term of the trim, fitted at typical"
	@echo "make core                              erita_ptat drawn (layout/erita_ptat.py), extracted, signed off alone; temp_error on it"
	@echo "make swings                            V1 and V2 ranges of the loop model, mu = 0.25..0.85, and its settling after RST with the presets"

check-tools:
	@for t in ngspice signoff; do command -v $$t >/dev/null || { echo "error: $$t not found on PATH (see README, Sign-off)"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

check-python:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || { echo "error: python3 needs numpy and pytest (pip install -r requirements.txt)"; exit 1; }

tables: check-tools check-python
	$(PYTHON) tools/make_tables.py

sizes: check-python
	$(PYTHON) sizing/erita_ota.py
	$(PYTHON) sizing/erita_bias.py

# One bench at one corner and temperature: the modulator bench with the 2N = 256 counted clocks
# of the specification (CI's run of the same deck counts fewer: model/modulator.py).
sim: check-tools check-python layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at temp=$(TEMP) --at counted=256

# The curvature term q and the nominal conversion, fitted once at typical without mismatch.
# signoff sim exits 1 on a failed run and on a missed row alike: write_curvature.py fails the
# target on a failed run (from its log and this exit status), not on a missed row.
curvature: check-tools check-python
	signoff sim $(CONFIG) temp_error --corner typical --samples 0; \
	  $(PYTHON) tools/write_curvature.py --status $$? build/signoff/erita.sim.temp_error

swings: check-python
	$(PYTHON) -m model.loop

# The drawn PTAT cell: the layout script through KLayout with the kit's PCells, signoff's
# extraction with the schematic's npn13G2 selft=0 restored (the netlist both configurations
# simulate), the project's own LU.b and wide-metal measures, then the cell's own sign-off
# (KLayout DRC, Magic/netgen LVS, extraction, ptat_line on the extracted cell), and temp_error
# on the extracted cell at every corner.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds: check-tools
	@command -v klayout >/dev/null || { echo "error: klayout not found on PATH (see README, Sign-off)"; exit 1; }
	@mkdir -p build/layout
	klayout -zz -r layout/erita_ptat.py -rd out=build/layout/erita_ptat.gds

layout: gds
	signoff extract layout/extract.toml erita_ptat
	$(PYTHON) layout/extracted.py spice/erita_ptat.spice build/extracted/erita_ptat.spice build/layout/erita_ptat.ext.spice
	$(PYTHON) tools/layout_rules.py build/layout/erita_ptat.gds

core: layout
	signoff run signoff/erita_ptat.toml
	signoff sim $(CONFIG) temp_error --corner typical,slow,fast

model testmode:
	@echo "error: 'make $@' is not built yet (signoff/pending lists it)"; exit 1

pytest: check-python
	$(PYTHON) -m pytest -q tests

# One signoff job a core, less three: modulator_temps runs two ngspice at once, which signoff
# counts as one job, at up to three corners at a time; so no more ngspice run than cores.
NPROC := $(shell nproc)
SIGNOFF_JOBS := $(shell n=$$(( $(NPROC) - 3 )); [ $$n -ge 1 ] && echo $$n || echo 1)

signoff: check-tools layout
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; signoff run -j $(SIGNOFF_JOBS) $$c || rc=1; done; exit $$rc

test: pytest layout signoff
