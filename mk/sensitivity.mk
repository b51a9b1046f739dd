# LEAST INPUT AMPLITUDE AGAINST FREQUENCY, OUTSIDE CI

SENSITIVITY_CORNERS := tt,ss_cold,ss_hot,ff_hot
SENSITIVITY_FREQUENCIES := 0.1,0.3,0.6,0.9,1.2,1.5,2.0
# The model's fmax of each corner in GHz, as doc/fmax_supply.md gives it at the corner's own supply.
SENSITIVITY_MODEL_FMAX := tt=1.934,ss_cold=1.125,ss_hot=1.247,ff_hot=2.818
SENSITIVITY_RUNS := build/records/sensitivity

.PHONY: sensitivity

# The script searches every point with up to three simulations at once and
# refuses a folder that already holds runs, so the old one is removed first.
sensitivity:
	rm -rf $(SENSITIVITY_RUNS)
	@mkdir -p build/records
	$(PYTHON) records/sweep.py commit > build/records/sensitivity.commit
	$(PYTHON) records/sensitivity.py --commit build/records/sensitivity.commit --corners $(SENSITIVITY_CORNERS) --frequencies $(SENSITIVITY_FREQUENCIES) \
		--model-fmax $(SENSITIVITY_MODEL_FMAX) --folder $(SENSITIVITY_RUNS) --command "make sensitivity" \
		--out doc/sensitivity.md --csv doc/records/sensitivity.csv
