# Second-order delta-sigma modulator on SKY130

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff clean

all: rtl layout extract
	signoff sim signoff/modulator.toml model --corner tt --samples 0
	signoff sim signoff/modulator.toml power --corner tt

include mk/dwa.mk
include mk/layout.mk
include mk/crossings.mk
include mk/records.mk

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extract
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
