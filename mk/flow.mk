.PHONY: flow
flow: ; $(PYTHON) flow/run.py
