# ----------------------------------------------------------------------------
# Makefile   Build and check the TDC column
# ----------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml signoff/crossings.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all test pytest signoff frame shrink startup supply power capture logic agree model plots crossings

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

# Sign-off of every configuration
test: rtl pytest tb signoff

pytest:
	python3 -m pytest -q

# The configurations run side by side, and each log is printed whole after
# all have ended.
signoff: rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# One bench at one corner
frame shrink startup supply power capture logic agree model: rtl
	signoff sim signoff/radarcolumn.toml $@ --corner $(CORNER)

# Datasheet plots from a sign-off run's folders (doc/plots.py)
RUN ?= local

plots:
	python3 doc/plots.py $(RUN) build/signoff/radarcolumn

# Crossings of the specification's ranges, outside CI (doc/crossings.rst)
CROSSINGS := ff_hot_low ff_wcs ss_bcs

crossings: rtl
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in shrink startup; do \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 & \
	done; done; wait; cat build/crossings/*.log
