# =============================================================================
# Makefile  build, loop run and tests of the synthesizer
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop table test unit signoff pending plots clean

# loop at typical
all: loop table

loop:
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

table:
	@cat spec/table.md 2>/dev/null || echo "no spec/table.md yet"

# continuous integration
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "----- signoff/pending: open items -----"
	@cat signoff/pending

# plots from the last runs at typical
plots:
	$(SIGNOFF) sim signoff/pll.toml vco --corner tt
	$(PYTHON) tools/plot_tuning.py build/signoff/pll.sim.vco/spec/vco/tt/tuning.csv \
	  --run "schematic, tt, signoff sim vco" --out doc/img/tuning_curves.png
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/settle -o doc/img/lock_transient.png

clean:
	rm -rf build spec .pytest_cache
