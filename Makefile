PYTHON ?= python3
CORNER ?= tt

.PHONY: all check test unit divider signoff loop plots rtl-check clean

all: check

# README's test command: unit and divider tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

unit:
	$(PYTHON) -m pytest -q tests --ignore=tests/test_divider.py

divider:
	$(PYTHON) -m pytest -q tests/test_divider.py

signoff:
	signoff run signoff/dravik.toml

# typical closed-loop run and its lock transient plot
loop:
	$(PYTHON) scripts/loop.py --corner $(CORNER) --out build/loop_$(CORNER)
	$(PYTHON) scripts/plot_lock.py build/loop_$(CORNER)/phase_error.csv doc/lock_$(CORNER).png

# generic synthesis of the logic: no latch, no Yosys warning
rtl-check:
	sh scripts/rtl_check.sh

clean:
	rm -rf build
