# =============================================================================
#  Makefile : tables, benches and tests of the stacked class-E driver
# =============================================================================

PYTHON ?= python3
CONFIG := signoff/pa.toml

.PHONY: all tables sim crossings unit signoff pending test clean

all: test

# -----------------------------------------------------------------------------
#  Design aids
# -----------------------------------------------------------------------------
tables:
	$(PYTHON) tables/mos_tables.py

# -----------------------------------------------------------------------------
#  Benches
# -----------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) drive --corner tt

# block benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

# -----------------------------------------------------------------------------
#  CI
# -----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
