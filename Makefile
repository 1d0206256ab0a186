PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all check test signoff pending clean

all: rtl

include mk/trim_reg.mk

# unit tests of the measurement code
test:
	tclsh tests/all.tcl

# every configuration, whole
signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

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
