# EGGTAP build and checks

PYTHON_VENV := build/venv
export PATH := $(CURDIR)/$(PYTHON_VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all help venv lock lock-full duty-decisions duty-responses band-step osc pump phases duty divider model loop logic sampler-load blocks layout test signoff pending ci clean

all: test

help: ## list the targets
	@grep -E '^[a-z][a-z -]*:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 28
	@echo "CORNER=typical, slow or fast picks the corner of a bench (default typical)"

venv: $(PYTHON_VENV)/.installed ## Python packages of requirements.txt in build/venv

$(PYTHON_VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lock: venv layout ## lock run at CORNER in the two-run form, with its plot
	python3 scripts/lock.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

lock-full: venv layout ## whole transistor deck for 130 reference cycles, about two hours a corner
	python3 scripts/lock.py --full --corner $(CORNER) --plot doc/plots/lock_full_$(CORNER).png

duty-decisions: venv layout ## detector decisions on transistors at the trim search's final codes, two duty runs at typical
	python3 scripts/duty_decisions.py

duty-responses: venv layout ## the duty detector's responses on the real phases at CORNER, in three duty runs of two kinds each
	EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=enable,select signoff sim signoff/eggtap.toml duty --corner $(CORNER) --samples 0
	EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=mode,trim signoff sim signoff/eggtap.toml duty --corner $(CORNER) --samples 0
	EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=kick signoff sim signoff/eggtap.toml duty --corner $(CORNER) --samples 0

band-step: venv layout ## band steps 1 to 2 and 3 to 4 at CORNER against decks started in the band, read 3 to 640 ns after
	signoff sim signoff/eggtap.toml band_step --corner $(CORNER) --samples 0

osc pump phases duty divider model loop: venv layout ## one bench at CORNER without mismatch samples
	signoff sim signoff/eggtap.toml $@ --corner $(CORNER) --samples 0

logic: venv ## reset test and cocotb bench of the logic against the loop model
	python3 -m tests.logic.bench

sampler-load: venv ## sampler clock load against the full flip-flops
	python3 scripts/check_sampler_load.py

blocks: venv ## block and development testbenches at typical, outside sign-off
	python3 scripts/run_blocks.py

test: venv ## the project's tests, signoff run on each configuration, then the pending list
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory signoff pending

layout: ## the ring's layout, build/layout/ring.gds, drawn with klayout.db
	$(KLAYOUT_PYTHON) layout/ring.py

signoff: layout ## signoff run on each configuration in signoff/
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending: ## print the pending list
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

ci: ## what CI runs
	bash .ci/run

clean: ## remove build/
	rm -rf build
