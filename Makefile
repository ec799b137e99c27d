# =============================================================================
#  Makefile : tables, benches and tests of the stacked class-E driver
# =============================================================================

PYTHON ?= python3
CONFIG := signoff/pa.toml

.PHONY: all tables layout layout-plot sim unit signoff pending test clean

all: test

# -----------------------------------------------------------------------------
#  Design aids
# -----------------------------------------------------------------------------
tables:
	$(PYTHON) tables/mos_tables.py

# -----------------------------------------------------------------------------
#  Layout
# -----------------------------------------------------------------------------
# KLAYOUT_HOME under build/ keeps KLayout from writing into an empty HOME.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
               KLAYOUT_HOME=$(CURDIR)/build/klayout

layout:
	mkdir -p build/gds build/klayout
	$(KLAYOUT_ENV) klayout -zz -r layout/pa_core.py

layout-plot: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/plot_layout.py

# -----------------------------------------------------------------------------
#  Benches
# -----------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) drive --corner tt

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
