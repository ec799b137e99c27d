# =============================================================================
#  Makefile : tables, benches and tests of the stacked class-E driver
# =============================================================================

PYTHON ?= python3
CONFIG := signoff/pa.toml

.PHONY: all tables layout layout-plot model plots sim compare crossings unit signoff pending test clean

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
# The kit's PCell library writes and removes fixed file names in the temporary
# folder, so two layout builds at once (planted faults) need folders of their own.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
               KLAYOUT_HOME=$(CURDIR)/build/klayout \
               TMPDIR=$(CURDIR)/build/klayout/tmp

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN := pa_core pa_bias pa_predriver

layout:
	mkdir -p build/gds build/klayout/tmp build/extract
	set -e; for cell in $(DRAWN); do \
	    $(KLAYOUT_ENV) klayout -zz -r layout/$$cell.py; \
	    (cd build/extract && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	        $(CURDIR)/layout/extract.tcl > $$cell.log 2>&1); \
	    grep -q "^EXTRACTED" build/extract/$$cell.log; \
	    $(PYTHON) layout/ports.py pa/$$cell.spice build/extract/$${cell}_flat.spice \
	        build/extract/$$cell.spice; \
	done

layout-plot: layout
	mkdir -p build/klayout/tmp
	set -e; for cell in $(DRAWN); do \
	    $(KLAYOUT_ENV) klayout -zz -rd cell=$$cell -r layout/plot_layout.py; \
	done

# -----------------------------------------------------------------------------
#  Switch model
# -----------------------------------------------------------------------------
model:
	mkdir -p build/model
	openvaf model/pa_switch.va -o build/model/pa_switch.osdi

# -----------------------------------------------------------------------------
#  Datasheet plots and tables
# -----------------------------------------------------------------------------
# drawn from the last sign-off runs in build/signoff/, of pa and of each drawn block,
# which are not repeated here
plots:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/characteristics.py
	$(PYTHON) doc/model_tables.py
	$(PYTHON) doc/areas.py doc/areas.rst $(foreach cell,$(DRAWN),build/signoff/$(cell)/report.json)

# -----------------------------------------------------------------------------
#  Benches
# -----------------------------------------------------------------------------
sim: layout model
	signoff sim $(CONFIG) drive --corner tt

# the sign-off netlist against signoff's per-finger extraction, outside CI
COMPARE_AT := --corner slow_hot_bcs --at vbot=0.304 --at vtop=0.608 --samples 0

compare: layout model
	rm -rf build/compare
	mkdir -p build/compare
	grep -v '^extracted' $(CONFIG) > build/compare/pa_per_finger.toml
	signoff sim $(CONFIG) drive $(COMPARE_AT) --out build/compare/signoff
	signoff sim build/compare/pa_per_finger.toml drive $(COMPARE_AT) --out build/compare/per_finger
	$(PYTHON) doc/compare_netlists.py build/compare/signoff build/compare/per_finger \
	    doc/netlist_comparison.rst \
	    "signoff sim $(CONFIG) drive $(COMPARE_AT)" \
	    "signoff sim build/compare/pa_per_finger.toml drive $(COMPARE_AT)" \
	    "(build/compare/pa_per_finger.toml is $(CONFIG) without its extracted key)"

# block benches at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) benches/crossings.py
	$(PYTHON) benches/crossings.py pa3

# -----------------------------------------------------------------------------
#  CI
# -----------------------------------------------------------------------------
unit:
	nice -n 10 $(PYTHON) -m pytest -q tests

# The drawn blocks' configurations and both variants' runs at once, each in
# its own build/signoff folder. Their logs are kept apart by -Otarget.
SIGNOFF_RUNS := $(DRAWN:%=signoff-%) signoff-pa signoff-pa3

signoff: layout model
	$(MAKE) --no-print-directory -j$(words $(SIGNOFF_RUNS)) -Otarget $(SIGNOFF_RUNS)

signoff-%:
	signoff run signoff/$*.toml

# pa.toml's run is the longest, so pa3's run and the project's tests take
# the cores that it leaves idle.
signoff-pa3:
	nice -n 10 signoff run signoff/pa3.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The project's own tests run beside the layout and the sign-off runs, and
# the pending list is printed once both have ended.
test:
	$(MAKE) --no-print-directory -j2 -Otarget unit signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
