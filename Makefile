# EGGTAP build and checks

PYTHON_VENV := build/venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all venv lock lock-full osc pump loop blocks test signoff pending ci clean

all: test

venv: $(PYTHON_VENV)/.installed

$(PYTHON_VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# lock run at one corner, with its plot
lock: venv
	signoff sim signoff/eggtap.toml loop --corner $(CORNER) --samples 0
	python3 scripts/plot_lock.py build/signoff/eggtap.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

# whole transistor deck for all 130 reference cycles, about two hours a corner
lock-full: venv
	EGGTAP_LOOP=full signoff sim signoff/eggtap.toml loop --corner $(CORNER) --samples 0
	python3 scripts/plot_lock.py build/signoff/eggtap.sim.loop/spec/loop/$(CORNER) doc/plots/lock_full_$(CORNER).png

osc pump loop: venv
	signoff sim signoff/eggtap.toml $@ --corner $(CORNER) --samples 0

# block testbenches at typical, outside sign-off
blocks:
	python3 scripts/run_blocks.py

test: venv
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory signoff pending

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

ci:
	bash .ci/run

clean:
	rm -rf build
