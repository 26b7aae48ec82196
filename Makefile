# GOLF: build, tests, sign-off and single benches
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function function_trimmed trim im3 noise startup stability yield adc_switch
BENCH ?= trim
CORNER ?= tt

.PHONY: all venv test signoff check characterise bench clean

all: venv

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# every configuration, whole; the pending list is printed first
signoff: venv
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# every bench of the whole filter at the typical corner; a missed row or a failed bench is listed
# at the end and makes the job fail, after every bench has run
characterise: venv
	@missed=""; for bench in $(BENCHES); do \
	  case $$bench in yield) samples="--samples 2";; *) samples="";; esac; \
	  signoff sim signoff/golf.toml $$bench --corner tt $$samples || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "missed rows or failed benches at tt:$$missed"; exit 1; fi

# one bench at one corner, for example: make bench BENCH=im3 CORNER=ss_hot
bench: venv
	signoff sim signoff/golf.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
