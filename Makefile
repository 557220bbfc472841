CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.requirements
# signoff starts the benches' commands as python3, which must be the environment's
SIGNOFF_PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# one thread for the numerical library too: its default threads multiply the CPU time of the
# model's small solves for no gain in wall time, and CI's budget counts every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all check test unit divider signoff loop loop-full rtl-check clean

all: check

$(READY): requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# README's test command: unit and divider tests, then the whole sign-off
check: test signoff

test: $(READY)
	$(PYTHON) -m pytest -q tests

unit: $(READY)
	$(PYTHON) -m pytest -q tests --ignore=tests/test_divider.py

divider: $(READY)
	$(PYTHON) -m pytest -q tests/test_divider.py

signoff: $(READY)
	PATH="$(SIGNOFF_PATH)" signoff run signoff/dravik.toml

# the loop bench's two runs at one corner, the settling run's lock transient and the model's prediction of it
loop: $(READY)
	$(PYTHON) scripts/loop_bench.py --corner $(CORNER) --out build/loop_$(CORNER)
	$(PYTHON) scripts/plot_lock.py build/loop_$(CORNER)/phase_error.csv doc/lock_$(CORNER).png settling
	$(PYTHON) scripts/plot_model_step.py build/loop_$(CORNER)/phase_error.csv \
		doc/model_step_$(CORNER).png $(CORNER)

# the whole loop on transistors, about an hour a corner; doc/loop_cpu.md records its runs
loop-full: $(READY)
	$(PYTHON) scripts/loop.py --corner $(CORNER) --out build/loop_full_$(CORNER)
	$(PYTHON) scripts/plot_lock.py build/loop_full_$(CORNER)/phase_error.csv \
		build/loop_full_$(CORNER)/lock_$(CORNER).png transistor

# generic synthesis of the logic: no latch, no Yosys warning
rtl-check:
	sh scripts/rtl_check.sh

clean:
	rm -rf build
