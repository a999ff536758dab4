# ----------------------------------------------------------------------------
# Makefile   Build and check the TDC column
# ----------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all test pytest signoff frame shrink startup supply power

all: rtl

include rtl/rtl.mk

# Sign-off of every configuration
test: rtl pytest tb signoff

pytest:
	python3 -m pytest -q

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner
frame shrink startup supply power: rtl
	signoff sim signoff/radarcolumn.toml $@ --corner $(CORNER)
