# ===========================================================================
# Makefile
# Build, test and sign-off targets of jiago
# ===========================================================================
VENV     = build/venv
PYTHON  ?= $(VENV)/bin/python
SIZING  ?= designs/cds_amp/sizing.toml

SPEC   ?= specs/cds_amp.toml

TOPOLOGY ?= folded_cascode

.PHONY: all venv install tables crossings size refine mc netlist benches layout check-prediction check-guard-ring test signoff pending clean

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

# ---------------------------------------------------------------------------
# First sizing, written to the committed sizing file
# ---------------------------------------------------------------------------
size: tables crossings
	$(PYTHON) -m jiago.cli size $(SPEC) --topology $(TOPOLOGY) --out designs/cds_amp

# ---------------------------------------------------------------------------
# Refinement on ngspice runs, written over the committed sizing
# ---------------------------------------------------------------------------
refine: install tables crossings
	$(PYTHON) -m jiago.cli refine $(SPEC) --topology $(TOPOLOGY) --sizing $(SIZING) \
		--report doc/refine_table.rst
	$(PYTHON) -m jiago.cli check-prediction --sizing $(SIZING)

# ---------------------------------------------------------------------------
# 1000 fixed-seed mismatch samples of the mc bench, into build/mc
# ---------------------------------------------------------------------------
mc: install
	$(PYTHON) -m jiago.mc --samples 1000 --out build/mc

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
netlist:
	$(PYTHON) -m jiago.cli netlist --sizing $(SIZING) --out build/netlist

benches:
	$(PYTHON) -m jiago.cli benches --spec $(SPEC) --out build/benches

layout:
	$(PYTHON) -m jiago.cli layout --sizing $(SIZING) --out build/gds

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
check-prediction: install
	$(PYTHON) -m jiago.cli check-prediction --sizing $(SIZING)

check-guard-ring: layout
	$(PYTHON) -m jiago.cli check-guard-ring --sizing $(SIZING) --gds build/gds

test: install tables crossings
	$(PYTHON) -m pytest -q

signoff: install netlist benches layout
	PATH="$(abspath $(VENV))/bin:$$PATH" PYTHON=python signoff run signoff/cds_amp.toml

pending:
	@grep -vE '^(#|$$)' signoff/pending || true

clean:
	rm -rf build
