PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all check test signoff pending typical clean

all: rtl

include mk/trim_reg.mk

# unit tests of the measurement code
test:
	tclsh tests/all.tcl

# every configuration, whole
signoff: rtl layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the whole macro at typical: conversion, phase and gain at code 8, supply current,
# then the production trim on the model characterised at typical
typical: rtl layout
	signoff sim signoff/ondquad.toml mixdown --corner typical --out build/typical/mixdown
	signoff sim signoff/ondquad.toml supply --corner typical --out build/typical/supply
	signoff sim signoff/ondquad.toml model_trim --corner typical --samples 0 -j 1 --out build/typical/model_trim

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: rtl test signoff pending

# corner records kept outside CI
include mk/records.mk
include mk/datasheet.mk

# drawn lo core
include mk/layout.mk

clean:
	rm -rf build
