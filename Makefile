PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := all

include mk/seq.mk
include mk/gmid.mk
include mk/layout.mk
include mk/datasheet.mk

.PHONY: all whole check test signoff model model-sweeps crossings clean

all: seq gmid layout whole

whole: seq layout
	$(SIGNOFF) sim signoff/ldo.toml whole --corner tt -j $(JOBS)

# Loop model at every corner, 0.5 and 5 mA: pole table, comparison Cm and the UGF ratio's bound
MODEL_JOBS ?= 3
model: layout
	$(SIGNOFF) sim signoff/ldo.toml model -j $(MODEL_JOBS) --out build/model/bench
	$(PYTHON) model/ldo_model.py build/model/bench/spec/model/*/model_params.json

# Outside CI: the model over load at every corner, its noise and supply rejection, into doc/model_sweeps.rst
model-sweeps: layout
	$(PYTHON) model/sweeps.py --jobs $(MODEL_JOBS)
	$(PYTHON) model/record.py build/model/sweeps doc/model_sweeps.rst

# Outside CI: each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
crossings: seq
	$(PYTHON) scripts/crossings.py

test: seq
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit $$?; \
	done

check: test layout-rules signoff

clean:
	rm -rf build
