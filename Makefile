# ===========================================================================
# Makefile
# Build, test and sign-off targets of jiago
# ===========================================================================
VENV     = build/venv
PYTHON  ?= $(VENV)/bin/python

# A design folder of its own: make DESIGN=designs/NAME SPEC=specs/NAME.toml
# writes its sizing there and its build products under build/designs/NAME,
# never over the committed cds_amp.
DESIGN  ?= designs/cds_amp
SPEC    ?= specs/cds_amp.toml
SIZING  ?= $(DESIGN)/sizing.toml
ifeq ($(DESIGN),designs/cds_amp)
OUT     ?= build
else
OUT     ?= build/designs/$(notdir $(DESIGN))
endif

TOPOLOGY ?= folded_cascode

.PHONY: all venv install tables crossings plots size refine mc netlist benches layout check-prediction check-guard-ring test signoff pending clean

all: install tables crossings netlist benches layout

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
# Install into the project's own venv, never into the system Python, which
# may be externally managed.
venv: $(VENV)/.made

$(VENV)/.made:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	touch $@

install: venv
	$(PYTHON) -m pip install --quiet -c constraints.txt -e .

# ---------------------------------------------------------------------------
# gm/ID tables, one ngspice run for each corner
# ---------------------------------------------------------------------------
tables: build/tables/.done

build/tables/.done: jiago/tables.py jiago/spice/models.py $(SPEC) | venv
	$(PYTHON) -m jiago.cli tables --spec $(SPEC) --out build/tables
	touch $@

# The switches are also held to the slow and cold crossing.
crossings: build/tables/ss_cold.npz

build/tables/ss_cold.npz: jiago/tables.py jiago/spice/models.py | venv
	$(PYTHON) -m jiago.cli tables --spec $(SPEC) --corner ss_cold --out build/tables

# gm/ID design charts, into build/plots
plots: install tables
	$(PYTHON) -m jiago.cli plot-gmid --tables build/tables --out build/plots

# ---------------------------------------------------------------------------
# First sizing, written to the committed sizing file
# ---------------------------------------------------------------------------
size: tables crossings
	$(PYTHON) -m jiago.cli size $(SPEC) --topology $(TOPOLOGY) --out $(DESIGN)

# ---------------------------------------------------------------------------
# Refinement on ngspice runs, written over the committed sizing
# ---------------------------------------------------------------------------
refine: install tables crossings
	$(PYTHON) -m jiago.cli refine $(SPEC) --topology $(TOPOLOGY) --sizing $(SIZING) \
		--runs $(OUT)/refine --report doc/refine_table.rst
	$(PYTHON) -m jiago.cli check-prediction --spec $(SPEC) --sizing $(SIZING) \
		--out $(OUT)/check_prediction

# ---------------------------------------------------------------------------
# 1000 fixed-seed mismatch samples of the mc bench, into build/mc
# ---------------------------------------------------------------------------
mc: install
	$(PYTHON) -m jiago.mc --samples 1000 --out build/mc

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
netlist:
	$(PYTHON) -m jiago.cli netlist --sizing $(SIZING) --out $(OUT)/netlist

benches:
	$(PYTHON) -m jiago.cli benches --spec $(SPEC) --out $(OUT)/benches

layout:
	$(PYTHON) -m jiago.cli layout --sizing $(SIZING) --out $(OUT)/gds

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
check-prediction: install
	$(PYTHON) -m jiago.cli check-prediction --spec $(SPEC) --sizing $(SIZING) \
		--out $(OUT)/check_prediction

check-guard-ring: layout
	$(PYTHON) -m jiago.cli check-guard-ring --sizing $(SIZING) --gds $(OUT)/gds

test: install tables crossings
	$(PYTHON) -m pytest -q

signoff: install netlist benches layout
	PATH="$(abspath $(VENV))/bin:$$PATH" PYTHON=python signoff run signoff/cds_amp.toml

pending:
	@grep -vE '^(#|$$)' signoff/pending || true

clean:
	rm -rf build
