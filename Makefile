# loupe-lock: tests, sign-off and the longer runs
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

.PHONY: test pytest signoff cpu-table loop loop-transistor plots clean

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

clean:
	rm -rf build
