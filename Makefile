# GOLF: build, tests, sign-off and single benches
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function function_trimmed trim im3 noise startup stability yield adc_switch negr
BENCH ?= trim
CORNER ?= tt

.PHONY: all venv test signoff check characterise bench clean schematic

all: venv

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# the drawn core's schematic for LVS: golf_core and its blocks in one file
CORE_CELLS := golf_core golf_ota golf_negr golf_cmfb
schematic: build/schematic/golf_core.spice

build/schematic/golf_core.spice: $(CORE_CELLS:%=cells/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

# every configuration, whole and side by side, each log printed when all have ended; the pending
# list is printed first
signoff: venv schematic layout
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

check: test signoff

# every bench of the whole filter at the typical corner, as many at once as there are cores, each
# reported as it finishes with its log in build/characterise/BENCH.log; a missed row or a failed bench
# is listed at the end and makes the job fail, after every bench has run. Rows at 1.55 V run at 1.8 V
# there, since the table of trimmed codes holds no 1.55 V line at tt.
CHARACTERISE ?= build/characterise
CHARACTERISE_CONFIG ?= signoff/golf.toml
characterise: venv schematic layout
	@rm -rf $(CHARACTERISE); mkdir -p $(CHARACTERISE)
	@$(MAKE) --no-print-directory -j $$(nproc) $(BENCHES:%=$(CHARACTERISE)/%.log); \
	missed=""; for bench in $(BENCHES); do \
	  if [ ! -f $(CHARACTERISE)/$$bench.log ] || [ -f $(CHARACTERISE)/$$bench.failed ]; then missed="$$missed $$bench"; fi; \
	done; \
	if [ -n "$$missed" ]; then echo "missed rows or failed benches at tt:$$missed"; exit 1; fi

# one bench of characterise; a failure leaves BENCH.failed beside its log
$(CHARACTERISE)/%.log:
	@start=$$(date +%s); \
	if signoff sim $(CHARACTERISE_CONFIG) $* --corner tt --at vdd=1.8 $(if $(filter yield,$*),--samples 2) > $@ 2>&1; \
	then verdict=done; else verdict=FAILED; touch $(CHARACTERISE)/$*.failed; fi; \
	echo "$*: $$verdict in $$(( $$(date +%s) - start )) s, $@"

# The table of trimmed codes (benches/trimmed_codes.toml): the trim bench's own search at every point
# where a CI row reads the table. Its rows on the table's distance fail while the table is stale, so the
# run's verdict is not this target's; the table is written only when every point gave its line.
TRIM_TABLE_RUN ?= build/trim-table
.PHONY: trim-table
trim-table: venv schematic layout
	-signoff sim signoff/golf.toml trim -j $$(nproc) --out $(TRIM_TABLE_RUN)
	$(VENV)/bin/python -m golf.codes $(TRIM_TABLE_RUN)/spec/trim/*/

# the crossings (doc/crossings.rst), outside CI: our own trim search at each, then start-up and
# stability at its codes; a crossing that misses a row makes the target fail
.PHONY: crossings
crossings: venv schematic layout
	signoff sim benches/crossings.toml crossing -j $$(nproc)

# each coarse level's fine steps at the five corners (benches/fine_steps.toml), outside CI: f0 by AC at
# every fine code up to the level's top, at the qcode of the table of trimmed codes
.PHONY: fine-steps
fine-steps: venv schematic layout
	signoff sim benches/fine_steps.toml fine_steps -j $$(nproc)

# one bench at one corner, for example: make bench BENCH=im3 CORNER=ss_hot
bench: venv schematic layout
	signoff sim signoff/golf.toml $(BENCH) --corner $(CORNER)

# each block's share of the IM3 product at node 1, schematics, one corner after another (doc/im3_shares.rst);
# 3 to 11 minutes a corner, not part of check; a corner that fails is listed at the end
.PHONY: im3-shares
im3-shares: venv
	@failed=""; for corner in tt ss_cold ff_cold ss_hot ff_hot; do \
	  $(VENV)/bin/python -m golf.im3_split $$corner || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "im3_split failed at:$$failed"; exit 1; fi

# the core's layout, drawn by Magic from the kit's generators; GDS and .mag under build/layout
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/golf_core.tcl

# plot of the drawn core for the documentation
.PHONY: layout-plot
layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py build/layout/golf_core.gds doc/layout.png

# the datasheet's curves in doc/: the trim bench at each corner, then doc/plots.py on its own search's
# codes in the run folders; the bench's rows at 1.55 V have no table line at the other corners, so its
# verdict is left to plots.py, which fails on a run without a search;
# about 90 minutes on two workers, 53 of them ff_cold, where most operating points above fcode 20 need ngspice's transient fallback.
# For a quick look: make plots PLOT_CORNERS=tt PLOT_FLAGS="--output /tmp/look"
PLOT_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOT_FLAGS ?=
.PHONY: plots
plots: venv schematic layout
	-signoff sim signoff/golf.toml trim --corner $(PLOT_CORNERS) -j 2
	$(VENV)/bin/python doc/plots.py build/signoff/golf.sim.trim/spec/trim --corners $(PLOT_CORNERS) $(PLOT_FLAGS)

# IM3 against tone level (doc/im3_level.png): the model of each corner from the im3 bench's runs of
# the last `make signoff`, and transistor two-tone runs at 20 and 100 mV at tt, 7 to 14 minutes
.PHONY: im3-plot
im3-plot: venv
	$(VENV)/bin/python doc/im3_level.py build/signoff/golf/spec/im3 --transistor tt

clean:
	rm -rf build

# each device class's least saturation margin and the tails against their diodes (benches/oppoints.toml),
# outside CI: schematic core, our own trim search at every corner, the stretch point and the crossings
.PHONY: oppoints
oppoints: venv schematic
	signoff sim benches/oppoints.toml oppoint -j $$(nproc)
