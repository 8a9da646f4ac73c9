PYTHON ?= python3
DATASHEET_FLAGS ?=

.PHONY: plots datasheet

# Outside CI: both read the last signoff run under build/signoff and the model's sweeps.
# DATASHEET_FLAGS=--no-model leaves the sweeps out, and the datasheet says so.
plots: seq
	$(PYTHON) scripts/datasheet.py plots -j 2 $(DATASHEET_FLAGS)

datasheet: plots
	$(PYTHON) scripts/datasheet.py write $(DATASHEET_FLAGS)
