IVERILOG ?= iverilog

# Keep the including Makefile's first target as the default goal
seq_default_goal := $(.DEFAULT_GOAL)

.PHONY: seq seq-bench seq-flow seq-cases
seq: build/ldo_seq.vvp

build/ldo_seq.vvp: rtl/ldo_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s ldo_seq -o $@ $<

seq-bench:
	$(SIGNOFF) sim signoff/ldo.toml seq_bench --corner tt --out build/sim_seq_bench

seq-flow:
	$(SIGNOFF) sim signoff/ldo.toml seq_flow --corner tt --out build/sim_seq_flow

# Rewrites the committed stimulus and expected outputs under tests/cases/seq
seq-cases:
	$(PYTHON) scripts/seq_cases.py

.DEFAULT_GOAL := $(seq_default_goal)
