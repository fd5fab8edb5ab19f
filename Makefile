# tabwakelna: builds what the benches and the sign-off read, and runs them.
#   make          everything that is built (the sequencer RTL for d_cosim)
#   make rtl      the sequencer RTL, compiled for the benches' d_cosim (Icarus)
#   make sizing   the four sizing steps of the input stage (prints every size)
#   make typical  every bench at the typical corner, then the table of figures
#   make test     pytest, `signoff run` on every configuration, signoff/pending

IVERILOG  ?= iverilog
BUILD     := build

RTL_TOP   := lna_seq
RTL_SRC   := rtl/lna_seq.sv rtl/lna_seq_icg.sv
RTL_VVP   := $(BUILD)/rtl/$(RTL_TOP).vvp

PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES   := sp noise wake supply p1db

.DELETE_ON_ERROR:
.PHONY: all rtl sizing typical test

all: rtl

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC) | $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SRC)

$(BUILD)/rtl:
	mkdir -p $@

sizing:
	PDK=ihp-sg13g2 $(PYTHON) sizing/steps.py

# One bench at a time at tt, each with its mismatch samples where a row asks for them;
# then the rows' table that each run left.
typical: rtl
	@set -e; for b in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/tabwakelna.toml $$b --corner tt; \
	done
	@for b in $(BENCHES); do echo "---- $$b"; cat $(BUILD)/signoff/tabwakelna.sim.$$b/spec/table.md; done

test: rtl
	$(PYTHON) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending
