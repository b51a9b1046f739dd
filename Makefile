CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all signoff pytest test clean

all: rtl layout

include mk/rtl.mk
include mk/layout.mk
include mk/records.mk
include mk/flow.mk
include mk/sensitivity.mk

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
