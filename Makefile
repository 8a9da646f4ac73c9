PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := all

include mk/seq.mk
include mk/gmid.mk
include mk/layout.mk
include mk/datasheet.mk

.PHONY: all whole check test signoff sizing crossings clean

all: seq gmid layout whole

whole: seq layout
	$(SIGNOFF) sim signoff/ldo.toml whole --corner tt -j $(JOBS)

sizing: gmid
	$(PYTHON) scripts/sizing.py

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
