# loupe-lock: tests, sign-off and the longer runs
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

.PHONY: test pytest signoff cpu-table loop loop-transistor crossings range-box follower-seeds tuning-plots clean

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/installed
	signoff run signoff/loupe_lock.toml

# CPU of every bench run that the last sign-off run left
cpu-table: $(VENV)/installed
	$(PYTHON) -m loupe_lock.cpu build/signoff/loupe_lock

# the loop at tt, with its lock transient plot
loop: $(VENV)/installed
	$(PYTHON) -m benches.loop --corner tt --plot doc/plots/lock_tt.png

# whole transistor loop from the preset at tt, timed; outside CI
loop-transistor: $(VENV)/installed
	$(PYTHON) -m benches.loop --corner tt --transistor-settling

# the dump follower's steps at codes 4 and 12 on the three mismatch seeds with the strongest up
# array, slow parts at -40 C; outside CI
follower-seeds: $(VENV)/installed
	$(PYTHON) -m benches.follower --corner ss --temp -40

# each block's shortest bench at the crossings that the corners leave out, and the dividers at
# their slowest clock; outside CI
crossings: $(VENV)/installed
	$(PYTHON) -m loupe_lock.crossings all

# the end bands at every corner of the box of process, supply, temperature and passives, the
# ladder's mismatch spreads at tt and the whole ladder at the box's worst points, then the
# Range over the box table; outside CI
range-box: $(VENV)/installed
	$(PYTHON) -m loupe_lock.range_box all

# every bench that has corners, at tt, ss and ff with every wire load doubled (WIRE=0.15 for the
# corners as signed off), a run folder for each bench and corner under build/wire_loads, two
# runs at a time, then the sensitivity table; outside CI
WIRE ?= 0.30
WIRE_CORNERS := tt ss ff
.PHONY: wire-loads wire-runs wire-table

ifneq ($(filter wire-runs,$(MAKECMDGOALS)),)
WIRE_BENCHES := $(shell $(PYTHON) -m loupe_lock.wire_table --benches)
endif

# The model and loop benches run two ngspice processes of their own, so they go one at a time.
WIRE_PAIRED := model loop
wire_picked = $(if $(filter paired,$(WIRE_PICK)),$(filter $(WIRE_PAIRED),$(WIRE_BENCHES)),$(if \
	$(filter single,$(WIRE_PICK)),$(filter-out $(WIRE_PAIRED),$(WIRE_BENCHES)),$(WIRE_BENCHES)))

wire-loads: $(VENV)/installed
	-$(MAKE) -k -j2 wire-runs WIRE=$(WIRE) WIRE_PICK=single
	-$(MAKE) -k -j1 wire-runs WIRE=$(WIRE) WIRE_PICK=paired
	$(MAKE) wire-table

wire-runs: $(foreach bench,$(wire_picked),$(foreach corner,$(WIRE_CORNERS),build/wire_loads/$(WIRE)/$(bench)/$(corner).log))

# signoff sim exits with 1 for a missed row as well as for a crash, so every finished run keeps its
# log with the exit status, and the table shows a crashed run's rows as misses. Delete a log to
# run it again.
build/wire_loads/$(WIRE)/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/loupe_lock.toml $(*D) --corner $(*F) --at wire=$(WIRE)e-15 -j 1 \
		--out build/wire_loads/$(WIRE)/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

wire-table: $(VENV)/installed
	$(PYTHON) -m loupe_lock.wire_table --thin build/wire_loads/0.15 --doubled build/wire_loads/0.30 \
		--out doc/wire_loads.rst

# the oscillator bench at every corner, and its tuning curves
tuning-plots: $(VENV)/installed
	for corner in tt ss ff; do $(PYTHON) -m benches.vco --corner $$corner --plot doc/plots/tuning_$$corner.png || exit 1; done

# the model bench at tt, and its estimated phase noise by source
.PHONY: phase-noise-plot
phase-noise-plot: $(VENV)/installed
	$(PYTHON) -m benches.model --corner tt --plot doc/plots/phase_noise_tt.png

clean:
	rm -rf build
