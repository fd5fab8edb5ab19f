# tabwakelna: builds what the benches and the sign-off read, and runs them.
#   make          everything that is built (the sequencer RTL for d_cosim, the core's GDS)
#   make rtl      the sequencer RTL, compiled for the benches' d_cosim (Icarus)
#   make layout   the drawn core's GDS from the kit's PCells, and its extracted netlist
#                 with the RF fingers regrouped into the drawn cells (build/extracted/)
#   make sizing   the four sizing steps of the input stage (prints every size)
#   make typical  every bench at the typical corner, then the table of figures
#   make test     pytest, `signoff run` on every configuration, signoff/pending
#   make pkg-spread the pkg bench with the bond wires varied, outside CI (doc/package-spread.md)
#   make crossings  the benches at the crossing corners, outside CI (doc/crossings.md)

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
.PHONY: all rtl sizing typical test layout

all: rtl layout

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC) | $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SRC)

$(BUILD)/rtl:
	mkdir -p $@

layout: $(BUILD)/extracted/lna_core_cells.spice

$(BUILD)/layout/lna_core.gds: layout/lna_core.py layout/pcells.py design/lna_core.spice
	$(PYTHON) layout/lna_core.py

$(BUILD)/extracted/lna_core_cells.spice: $(BUILD)/layout/lna_core.gds layout/cells_netlist.py
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/cells_netlist.py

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

# Crossings: the corners of crossings/tabwakelna.toml that the locked five do not
# cover, three at a time, one core each, without mismatch samples. The table is
# written even when a run fails, and then the target fails.
CROSSING_CONFIG  := crossings/tabwakelna.toml
CROSSING_CORNERS := ff_hot_low ss_hot_bcs ss_cold_bcs ff_hot_wcs ff_cold_wcs
CROSSING_BENCHES := sp pkg noise supply wake
CROSSING_JOBS    := 3
CROSSING_FLAGS   ?=

.PHONY: pkg-spread
pkg-spread: all
	$(PYTHON) benches/pkg_spread.py

.PHONY: crossings
crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P $(CROSSING_JOBS) -I{} sh -c \
	  'echo "crossings: {} started"; \
	   $(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner {} --samples 0 -j 1 \
	     $(CROSSING_FLAGS) --out $(BUILD)/crossings/{} > $(BUILD)/crossings/{}.log 2>&1; \
	   echo "crossings: {} finished, signoff exit $$?"' || status=1; \
	$(PYTHON) crossings/table.py --runs $(BUILD)/crossings --benches "$(CROSSING_BENCHES)" \
	  --command "make crossings$(if $(CROSSING_FLAGS), CROSSING_FLAGS=$(CROSSING_FLAGS))" \
	  $(CROSSING_CORNERS) || status=1; \
	exit $$status
