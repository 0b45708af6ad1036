# ===========================================================================
# Makefile
# Build, test and sign-off targets of jiago
# ===========================================================================
PYTHON ?= python3
SIZING ?= designs/cds_amp/sizing.toml

.PHONY: all install netlist layout test signoff pending clean

all: install netlist layout

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
install:
	$(PYTHON) -m pip install --quiet -e .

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
test: install
	$(PYTHON) -m pytest -q

signoff: netlist layout
	signoff run signoff/cds_amp.toml

pending:
	@grep -vE '^(#|$$)' signoff/pending || true

clean:
	rm -rf build
