# =============================================================================
# Makefile  build, loop run and tests of the synthesizer
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

TABLE   := build/signoff/pll.sim.loop/spec/table.md

.PHONY: all loop table test unit signoff pending plots fault-slip lock-corners crossings gate-sweep clean

# loop at typical
all: loop table

loop:
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt

table:
	@cat $(TABLE) 2>/dev/null || echo "no $(TABLE) yet: run make loop"

# continuous integration
test: unit pending signoff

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
	$(PYTHON) tools/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/settle -o doc/img/lock_transient.png \
	  --run "schematic, tt, signoff sim loop"
	$(SIGNOFF) sim signoff/pll.toml vco_noise --corner tt
	$(PYTHON) tools/plot_noise.py build/signoff/pll.sim.vco_noise/spec/vco_noise/tt/phase_noise.csv \
	  --band 0 --run "schematic, tt, signoff sim vco_noise" --out doc/img/phase_noise.png

# planted one-cycle slip of the DTC code: the loop bench at typical on a
# patched copy, whose N 28.5 check must fail
fault-slip:
	rm -rf build/fault_slip && mkdir -p build/fault_slip
	git ls-files | tar -cf - -T - | tar -xf - -C build/fault_slip
	cd build/fault_slip && patch -p1 < tests/faults/dtc_slip.patch
	cd build/fault_slip && $(SIGNOFF) sim signoff/pll.toml loop --corner tt | tee ../fault_slip.log

# ten transistor cycles at slow and fast, which CI leaves out: with their
# warm-up and start the bench took 94 CPU-minutes at slow and 128 at fast
# with other benches on the machine (design notes, section 2)
lock-corners:
	mkdir -p build/lock_corners
	for corner in slow fast; do \
	  LOOP_CYCLE_CORNERS=$$corner $(SIGNOFF) sim signoff/pll.toml loop --corner $$corner \
	    | tee build/lock_corners/$$corner.log; \
	done

# each block's shortest bench at the crossings of the specification's ranges:
# slow process cold, and fast process hot at the low supply (make -j4 crossings)
CROSS_BENCHES := dtc divider vco fcounter sampler outbuf vco_start cp filter vtwin
CROSS_slow    := --corner slow --at temp=-40 --samples 0
CROSS_fast    := --corner fast --at temp=105 --at vdd=1.14 --samples 0
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(bench).slow $(bench).fast)

crossings: $(addprefix build/crossings/,$(addsuffix .log,$(CROSS_RUNS)))
	$(PYTHON) tools/crossings_table.py build/crossings > doc/crossings.rst
	@cat doc/crossings.rst

# each run in its own copy, so that runs side by side keep their own folders
build/crossings/%.log:
	@mkdir -p build/crossings
	rm -rf build/crossings/$*.copy && mkdir -p build/crossings/$*.copy
	git ls-files | tar -cf - -T - | tar -xf - -C build/crossings/$*.copy
	cd build/crossings/$*.copy && $(SIGNOFF) sim signoff/pll.toml $(basename $*) \
	  $(CROSS_$(subst .,,$(suffix $*))) > ../$*.log 2>&1 \
	  || echo "$(basename $*) at $(subst .,,$(suffix $*)): signoff sim exited non-zero (a row missed or a run failed)" >> ../failed.txt

# gate bias of the oscillator swept at tt, slow and fast, and at slow and
# -40 C with the start-up: 10 to 16 CPU-minutes a corner and 29 at slow
# and -40 C, three runs at once
GATE_RUNS := "tt" "slow" "fast" "slow --at temp=-40"

gate-sweep:
	rm -rf build/gate_sweep
	@set -e; for run in $(GATE_RUNS); do \
	  case "$$run" in *temp=-40*) args=--startup ;; *) args= ;; esac; \
	  GATE_SWEEP_ARGS="$$args" $(SIGNOFF) sim tools/gate_sweep.toml gate_sweep --corner $$run; \
	  cat build/signoff/gate_sweep.sim.gate_sweep/spec/gate_sweep/*/command.log \
	    >> build/gate_sweep/runs.log; \
	done
	$(PYTHON) tools/gate_sweep.py --table build/gate_sweep

clean:
	rm -rf build spec .pytest_cache
