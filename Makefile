# ==============================================================================
# Makefile : Kemlay build, tests and sign-off
# ==============================================================================

VENV      := .venv
PYTHON    ?= $(VENV)/bin/python
BUILD     := build/primitives
DRIVER    := build/driver
SIGNOFFS  := signoff/primitives.toml signoff/driver.toml

# Sources of this tree win over any installed copy, also in fault copies
export PYTHONPATH := $(CURDIR)
export PATH       := $(abspath $(dir $(PYTHON))):$(PATH)

.PHONY: all build test signoff sim netlists doc cases timing draw-timing random fingerprint sizing

all: build test signoff

# A stamp, because the venv's python is a link to a file of 1970
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Layouts and netlists
# ------------------------------------------------------------------------------

build: | $(VENV)/installed
	rm -rf $(BUILD) $(DRIVER)
	$(PYTHON) -m kemlay.cli build designs/primitives/cells.toml -o $(BUILD)
	$(PYTHON) designs/driver/schematic.py designs/driver/sizing.toml -o $(DRIVER)
	$(PYTHON) designs/driver/layout.py designs/driver/sizing.toml -o $(DRIVER)

# Committed schematic netlists, held equal to the built ones by [[rebuilt]]
netlists: build
	cp $(BUILD)/*.spice netlists/
	cp $(DRIVER)/driver.spice netlists/driver/

# Per-layer fingerprints of every built layout, to hold a change that should
# leave the geometry alone against the one before it
fingerprint: build
	$(PYTHON) designs/primitives/fingerprint.py $(BUILD) > build/fingerprint.txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: | $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: build
	@for config in $(SIGNOFFS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.txt; \
	done

# One bench while designing, with this Makefile's PATH, on which python3 is the
# venv's, since the benches' commands run python3 and need its packages
CONFIG ?= signoff/driver.toml
CORNER ?= tt
sim: | $(VENV)/installed
	@test -n "$(BENCH)" || { echo "make sim: name a bench, as BENCH=tone"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)$(if $(SAMPLES), --samples $(SAMPLES))

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Stage-by-stage sizing over the five corners (Kemlay architecture, section
# 3.3), with Optuna's TPE sampler and, side by side on the same budget, with
# random sampling. Its result replaces designs/driver/sizing.toml only by
# hand, after its record is read.
CORES        ?= 5
RANDOM_CORES ?= 3
sizing: | $(VENV)/installed
	$(PYTHON) designs/driver/size.py --cores $(CORES) --out build/sizing \
	    --write build/sizing/sizing.toml > build/sizing.txt 2>&1 & \
	$(PYTHON) designs/driver/size.py --cores $(RANDOM_CORES) --sampler random \
	    --out build/sizing_random > build/sizing_random.txt 2>&1 & \
	wait
	cp build/sizing/record.json designs/driver/sizing_record.json
	cp build/sizing_random/record.json designs/driver/sizing_random_record.json

# ------------------------------------------------------------------------------
# Manual
# ------------------------------------------------------------------------------

# Figures come from the last sign-off run, pictures from the last build, the
# tone benches' settings from kemlay.tone itself, and the driver's CPU budget
# from the measured costs in benches/timing/budget.toml
doc: | $(VENV)/installed $(VENV)/doc-installed
	$(PYTHON) -m kemlay.datasheet tone doc/figures
	$(PYTHON) -m kemlay.report build/signoff/primitives/spec $(BUILD)/current.txt doc/figures
	$(PYTHON) -m kemlay.datasheet build/signoff/driver/spec $(DRIVER)/current.txt doc/figures
	$(PYTHON) doc/pictures.py build doc/pictures
	$(PYTHON) doc/driver_plots.py build/signoff/driver/spec/qam/tt doc/pictures
	$(PYTHON) doc/sizing_tables.py designs/driver/sizing_record.json \
	    designs/driver/sizing_random_record.json doc/figures
	$(PYTHON) benches/timing/budget.py -o doc/figures/driver_budget.rst

$(VENV)/doc-installed: pyproject.toml | $(VENV)/installed
	$(VENV)/bin/pip install --quiet --editable '.[test,doc]'
	touch $@

# ------------------------------------------------------------------------------
# Review cases
# ------------------------------------------------------------------------------

# Decks of benches/cases run on the committed netlists with the kit's own
# .spiceinit, which finds the models through PDK_ROOT, on one thread, since
# ngspice takes two unless told. Its scripts drive kemlay's benches.
cases:
	mkdir -p build/cases
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/
	echo 'set num_threads=1' >> build/cases/.spiceinit
	@for deck in benches/cases/*.sp; do \
	    cp $$deck build/cases/; \
	    echo "=== $$deck"; \
	    (cd build/cases && PDK=ihp-sg13g2 ngspice -b $$(basename $$deck) 2>&1 \
	        | grep -E '^[a-z(].* = ') || exit 1; \
	done
	@for script in benches/cases/*.py; do \
	    name=$$(basename $$script .py); \
	    echo "=== $$script"; \
	    $(PYTHON) $$script build/cases/$$name > build/cases/$$name.txt || exit 1; \
	    grep -E '^[a-z(].* = ' build/cases/$$name.txt || exit 1; \
	done

# ------------------------------------------------------------------------------
# Transient cost
# ------------------------------------------------------------------------------

# One 48-cycle transient of the output pair on the tail mirror, both as the
# sign-off extracts them with wire resistance, and one of the whole driver
# as its sign-off extracts it
timing: build
	signoff extract signoff/primitives.toml hbt_array_output bias_mirror_tail
	mkdir -p build/timing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/timing/
	cp benches/timing/stage_transient.sp build/timing/
	grep -c ' sg13_hv_nmos ' build/extracted/bias_mirror_tail.spice
	cd build/timing && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f 'cpu_seconds = %U' \
	    ngspice -b stage_transient.sp > stage_transient.log 2> time.txt
	grep -E '^swing' build/timing/stage_transient.log
	tail -n 1 build/timing/time.txt
	signoff extract signoff/driver.toml driver
	cp benches/timing/driver_transient.sp build/timing/
	grep -c '^X' build/extracted/driver.spice
	cd build/timing && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f 'cpu_seconds = %U' \
	    ngspice -b driver_transient.sp > driver_transient.log 2> driver_time.txt
	grep -E '^swing' build/timing/driver_transient.log
	tail -n 1 build/timing/driver_time.txt

# CPU seconds to draw, current-check and write every sign-off set and the
# largest sets of the manual's ranges; a benchmark, never a gate
draw-timing: | $(VENV)/installed
	rm -rf build/draw_timing
	mkdir -p build/draw_timing
	$(PYTHON) benches/timing/draw_time.py designs/primitives/cells.toml \
	    benches/timing/draw_sets.toml -o build/draw_timing | tee build/draw_timing/table.txt

# ------------------------------------------------------------------------------
# Random parameter sets
# ------------------------------------------------------------------------------

# Sets drawn inside the manual's ranges, judged by DRC and LVS; a score of the
# ranges' promise, never a gate. The kit's DRC deck sums MIM over a run, so
# capacitor sets that would pass MIM.gR together go to runs of their own.
SEED  ?= 1
COUNT ?= 8
random: | $(VENV)/installed
	rm -rf build/random
	$(PYTHON) designs/primitives/random_sets.py --seed $(SEED) --count $(COUNT) -o build/random
	@status=0; for config in build/random/random*.toml; do \
	    signoff run $$config --only drc,lvs || status=1; \
	done; exit $$status
