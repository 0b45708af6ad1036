# ===========================================================================
# Makefile
# Build, test and sign-off targets of jiago
# ===========================================================================
PYTHON ?= python3
SIZING ?= designs/cds_amp/sizing.toml

SPEC   ?= specs/cds_amp.toml

.PHONY: all install tables netlist layout test signoff pending clean

all: install tables netlist layout

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
install:
	$(PYTHON) -m pip install --quiet -e .

# ---------------------------------------------------------------------------
# gm/ID tables, one ngspice run for each corner
# ---------------------------------------------------------------------------
tables: build/tables/.done

build/tables/.done: jiago/tables.py jiago/spice/models.py $(SPEC)
	$(PYTHON) -m jiago.cli tables --spec $(SPEC) --out build/tables
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
netlist:
	$(PYTHON) -m jiago.cli netlist --sizing $(SIZING) --out build/netlist

layout:
	$(PYTHON) -m jiago.cli layout --sizing $(SIZING) --out build/gds

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: install tables
	$(PYTHON) -m pytest -q

signoff: netlist layout
	signoff run signoff/cds_amp.toml

pending:
	@grep -vE '^(#|$$)' signoff/pending || true

clean:
	rm -rf build
