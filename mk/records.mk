# RECORDS OUTSIDE CI

JOBS ?= $(shell nproc)
RECORDS := build/records

CROSSING_CONFIG := records/coqdiv8_crossings.toml
CROSSING_CORNERS := ff_hot_1v62,ff_cold_1v98,sf_cold_1v62,sf_hot_1v62,fs_cold_1v62,fs_hot_1v62,ff_hot_passives_low
CROSSING_BENCHES := inamp_ac inamp_loop inamp_start chain sens hold duty noise
CROSSING_RUN := signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0

MISMATCH_CONFIG := records/coqdiv8_mismatch.toml
MISMATCH_BENCHES := sens margin_record hold idle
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

comma := ,

# SWEEPS TABULATED BY records/sweep.py
# $(call sweep,NAME,BENCH,CORNERS,AT,FIGURES,CAPTION,OPTIONS,CONFIG) runs signoff sim into build/records/NAME
# and writes doc/NAME.md and doc/records/NAME.csv, naming the commit that the run started on. The table is written before signoff's
# status is passed on, so a miss is recorded and still fails the target.
define sweep
	@mkdir -p $(RECORDS) doc/records
	$(PYTHON) records/sweep.py commit > $(RECORDS)/$(1).commit
	@{ signoff sim $(or $(8),signoff/coqdiv8.toml) $(2) --corner $(3) $(foreach setting,$(4),--at $(setting)) --samples 0 $(7) \
		-j $(JOBS) --out $(RECORDS)/$(1); echo $$? > $(RECORDS)/$(1).status; } > $(RECORDS)/$(1).log 2>&1
	$(PYTHON) records/sweep.py --bench $(2) --log $(RECORDS)/$(1).log --corners $(3) $(foreach setting,$(4),--at $(setting)) \
		--figures $(5) --command "make $(1)" --caption "$(6)" --markdown doc/$(1).md --csv doc/records/$(1).csv \
		--commit $(RECORDS)/$(1).commit
endef

MODEL_FIGURES := fmax_model_ghz,fmax_dividing_ghz,fmax_failing_ghz,fmax_error_pct,restore_ps,handover_master_ps,handover_slave_ps,slew_ps

.PHONY: fmax_supply model_schematic power low_frequency noise_split fmax9 power_split pd_cycle

fmax_supply:
	$(call sweep,fmax_supply,model,tt$(comma)ss_cold$(comma)ss_hot$(comma)ff_hot,vdd=1.62$(comma)1.8$(comma)1.98,$(MODEL_FIGURES),\
		The model bench at each corner's process and temperature and three supplies$(comma) with the core from its extraction.)
	@exit $$(cat $(RECORDS)/fmax_supply.status)

model_schematic:
	$(call sweep,model_schematic,model,tt$(comma)ss_cold$(comma)ss_hot$(comma)ff_hot,,$(MODEL_FIGURES),\
		The model bench at the four corners with the core from its schematic$(comma) a check of the model's form on a netlist that did not set its constant.,--schematic)
	@exit $$(cat $(RECORDS)/model_schematic.status)

# The power row is set at 1.0 GHz, so the higher frequencies may miss it and signoff's status is not
# passed on. records/sweep.py still refuses a point with no line in the output.
power:
	$(call sweep,power,chain,tt,fin=0.2g$(comma)0.5g$(comma)0.8g$(comma)1.0g$(comma)1.2g$(comma)1.5g$(comma)1.8g,power_mw$(comma)ratio,\
		The chain bench at tt against input frequency$(comma) 600 mVpp$(comma) TEST low$(comma) SEL 00$(comma) with the core from its extraction. The power row holds at 1.0 GHz only.)

# The lowest frequencies are expected to miss the row, so signoff's status is not passed on.
# records/sweep.py still refuses a point with no line in the output.
low_frequency:
	$(call sweep,low_frequency,hold,ff_hot,fin=5meg$(comma)10meg$(comma)20meg$(comma)50meg$(comma)100meg$(comma)150meg,ratio$(comma)hold_margin_mv,\
		The hold bench at ff_hot against input frequency$(comma) 600 mVpp$(comma) with the core from its extraction. A ratio other than 8 or no value means the dynamic hold failed.)

noise_split:
	$(call sweep,noise_split,noise,tt$(comma)ss_cold$(comma)ss_hot,,floor_dbc_hz$(comma)jitter_fs$(comma)sigma_amp_fs$(comma)sigma_shared_fs$(comma)sigma_pre_fs$(comma)sigma_drive_fs,\
		The noise bench at the three noise corners with the clock generator loads from the extraction. Estimate from .noise of each stage at its switching point.)
	@exit $$(cat $(RECORDS)/noise_split.status)

# The divide-by-9 sweep runs past the highest frequency that divides, so signoff's status is not passed on.
# records/sweep.py still refuses a point with no line in the output.
fmax9:
	$(call sweep,fmax9,div9,ss_cold$(comma)ss_hot,fin=1.0g$(comma)1.1g$(comma)1.2g$(comma)1.25g$(comma)1.3g$(comma)1.35g$(comma)1.4g$(comma)1.5g$(comma)1.6g,ratio$(comma)duty_pct,\
		The divide-by-9 bench at the slow corners against input frequency$(comma) 600 mVpp$(comma) MC high$(comma) with the core from its extraction. A ratio other than 9 means the selector missed or added a step.)

# PD rises and falls at eight phases spread over the output cycle and over the input period.
# The settings are named in the order and form that signoff prints them.
PD_PHASES := 0.0$(comma)1.125$(comma)2.25$(comma)3.375$(comma)4.5$(comma)5.625$(comma)6.75$(comma)7.875
pd_cycle:
	$(call sweep,pd_cycle,pd_cycle,ss_cold$(comma)ff_hot,mc=0.0$(comma)1.0 pd_phase=$(PD_PHASES),pd_crossings$(comma)resume_ns$(comma)ratio,\
		The power-down cycle at the slow and the leakage corner$(comma) 1.0 GHz at 600 mVpp$(comma) PD high for 100 ns from pd_phase input periods into the output cycle$(comma) MC low (mc=0) and high (mc=1)$(comma) with the drawn blocks from their extractions. resume_ns is the time from PD falling to the first of the whole periods that follow.,,records/coqdiv8_pd.toml)
	@exit $$(cat $(RECORDS)/pd_cycle.status)

# Each core block on a supply of its own, in the chain bench (MC low) and the divide-by-9 bench (MC high)
# at tt, over the windows of their own power measures. A flat extraction has no blocks, so the core is
# simulated from its schematic.
POWER_SPLIT_RUN := signoff sim signoff/coqdiv8.toml chain div9 --corner tt --samples 0 --schematic
power_split:
	@mkdir -p $(RECORDS) doc/records
	$(PYTHON) records/sweep.py commit > $(RECORDS)/power_split.commit
	$(POWER_SPLIT_RUN) -j 2 --out $(RECORDS)/power_split
	$(PYTHON) records/power_split.py --spice-init $(RECORDS)/power_split/spice \
		--run $(RECORDS)/power_split/spec/chain/tt --label "MC low" --window 40e-9,72e-9 \
		--run $(RECORDS)/power_split/spec/div9/tt --label "MC high" --window 18e-9,54e-9 \
		--command "make power_split" --markdown doc/power_split.md --csv doc/records/power_split.csv \
		--commit $(RECORDS)/power_split.commit

# DATASHEET PLOTS
# Drawn from the committed tables in doc/records, so CI need not draw.
.PHONY: plots
plots:
	$(PYTHON) records/plots.py
