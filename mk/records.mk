# RECORDS OUTSIDE CI

JOBS ?= $(shell nproc)
RECORDS := build/records

CROSSING_CONFIG := records/coqdiv8_crossings.toml
CROSSING_CORNERS := ff_hot_1v62,ff_cold_1v98,sf_cold_1v62,sf_hot_1v62,fs_cold_1v62,fs_hot_1v62,ff_hot_passives_low
CROSSING_BENCHES := inamp_ac inamp_loop inamp_start chain sens hold duty noise
CROSSING_RUN := signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0

MISMATCH_CONFIG := records/coqdiv8_mismatch.toml
MISMATCH_BENCHES := sens hold idle
MISMATCH_RUN := signoff sim $(MISMATCH_CONFIG) $(MISMATCH_BENCHES)

.PHONY: crossings mismatch

# The table is written before signoff's status is passed on, so a miss is
# recorded and still fails the target.
crossings:
	@mkdir -p $(RECORDS)
	@{ $(CROSSING_RUN) -j $(JOBS) --out $(RECORDS)/crossings; echo $$? > $(RECORDS)/crossings.status; } 2>&1 \
		| tee $(RECORDS)/crossings.log
	$(PYTHON) records/record_table.py crossings --config $(CROSSING_CONFIG) \
		--run $(RECORDS)/crossings --log $(RECORDS)/crossings.log --corners $(CROSSING_CORNERS) \
		--command "make crossings" --signoff "$(CROSSING_RUN)" --out doc/crossings.md
	@exit $$(cat $(RECORDS)/crossings.status)

mismatch:
	@mkdir -p $(RECORDS)
	@{ $(MISMATCH_RUN) -j $(JOBS) --out $(RECORDS)/mismatch; echo $$? > $(RECORDS)/mismatch.status; } 2>&1 \
		| tee $(RECORDS)/mismatch.log
	$(PYTHON) records/record_table.py mismatch --config $(MISMATCH_CONFIG) \
		--run $(RECORDS)/mismatch --log $(RECORDS)/mismatch.log \
		--command "make mismatch" --signoff "$(MISMATCH_RUN)" --out doc/mismatch.md
	@exit $$(cat $(RECORDS)/mismatch.status)

# The fast bench swept in frequency at the slow corners, on the extracted core.
# Sixteen input periods leave room for the slower start of the slow corners.
# signoff sim exits non-zero because the failing end of the sweep misses the
# row. records/fmax.py then refuses any point that neither divided nor stopped.
FMAX_CORNERS := ss_cold,ss_hot
FMAX_FREQUENCIES := 1.0g,1.1g,1.2g,1.3g,1.4g,1.5g,1.6g
FMAX_RUN := signoff sim signoff/coqdiv8.toml fast --corner $(FMAX_CORNERS) --at periods=16 --at fin=$(FMAX_FREQUENCIES)

.PHONY: fmax
fmax:
	@mkdir -p $(RECORDS)
	$(FMAX_RUN) -j $(JOBS) --out $(RECORDS)/fmax > $(RECORDS)/fmax.log 2>&1 || true
	$(PYTHON) records/fmax.py --run $(RECORDS)/fmax --log $(RECORDS)/fmax.log --corners $(FMAX_CORNERS) \
		--frequencies $(FMAX_FREQUENCIES) --command "make fmax" --out doc/fmax.md
