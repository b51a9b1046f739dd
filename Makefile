CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all signoff pytest test clean

all: rtl layout

include mk/rtl.mk
include mk/layout.mk
include mk/records.mk
include mk/flow.mk
include mk/sensitivity.mk

# The configurations run side by side, because the faults check of one leaves
# cores idle while its longest fault runs. Each log is printed whole once all
# have ended.
signoff: all
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/$$name.signoff.log 2>&1 & pids="$$pids $$!:$$config"; \
	done; status=0; for entry in $$pids; do \
		pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
		wait $$pid || status=1; \
		echo "== signoff run $$config"; cat build/logs/$$name.signoff.log; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
