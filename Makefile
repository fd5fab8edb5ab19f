# tabwakelna

BUILD     := build
PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES   := sp noise wake supply p1db twotone

.DELETE_ON_ERROR:
.PHONY: all sizing typical test layout datasheet

# Everything the benches and the sign-off read: the core's GDS and extracted netlist,
# and the sequencer's gate netlist
all: layout flow

# The drawn core's GDS from the kit's PCells, and its extracted netlist with the RF
# fingers regrouped into the drawn cells (build/extracted/)
layout: $(BUILD)/extracted/lna_core_cells.spice

$(BUILD)/layout/lna_core.gds: layout/lna_core.py layout/block.py layout/pcells.py design/lna_core.spice
	$(PYTHON) layout/lna_core.py

$(BUILD)/extracted/lna_core_cells.spice: $(BUILD)/layout/lna_core.gds layout/cells_netlist.py
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/cells_netlist.py

# The sequencer through the stock ORFS flow: flow/bench.sh runs it into FLOW_OUT and
# prints the router's violations and the slack at slow and fast; flow/gate_spice.py
# writes its gate netlist on kit cells (build/flow/lna_seq.spice).
FLOW_OUT   := $(BUILD)/flow
FLOW_FINAL := $(FLOW_OUT)/work/results/ihp-sg13g2/lna_seq/base/6_final.v
FLOW_SRC   := flow/bench.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) \
              rtl/lna_seq.sv rtl/lna_seq_icg_sg13g2.sv rtl/lna_seq_mode_sg13g2.sv tabwakelna/flow.py

.PHONY: flow cold-start
flow: $(FLOW_OUT)/lna_seq.spice

$(FLOW_FINAL): $(FLOW_SRC)
	SIGNOFF_DIR=$(FLOW_OUT) sh flow/bench.sh

$(FLOW_OUT)/lna_seq.spice: $(FLOW_FINAL) flow/gate_spice.py
	$(PYTHON) flow/gate_spice.py $(FLOW_FINAL) $@

# The cold start, outside CI: one hand-made run of benches/cold_start.sp at tt (1.2 V, 27 C) with
# the extracted core, the other blocks as schematic and the gate netlist, then the wake
# extractor on its wake.dat.
# The deck's relative includes are made absolute, since it runs in COLD_OUT.
COLD_OUT    := $(BUILD)/cold_start
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
KIT_MODELS  := cornerMOSlv.lib:mos_tt cornerMOShv.lib:mos_tt cornerRES.lib:res_typ \
               cornerCAP.lib:cap_typ cornerHBT.lib:hbt_typ cornerDIO.lib:dio_tt

cold-start: layout flow
	rm -rf $(COLD_OUT) && mkdir -p $(COLD_OUT)
	cp $(KIT_NGSPICE)/.spiceinit $(COLD_OUT)/.spiceinit
	echo 'set num_threads=1' >> $(COLD_OUT)/.spiceinit
	{ echo '* cold_start at tt, 1.2 V, 27 C (make cold-start)'; \
	  for m in $(KIT_MODELS); do echo ".lib $(KIT_NGSPICE)/models/$${m%%:*} $${m##*:}"; done; \
	  echo '.include $(KIT_NGSPICE)/models/sg13g2_bondpad.lib'; \
	  echo '.option seed=1'; echo '.temp 27'; echo '.param vdd=1.2'; \
	  echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'; \
	  echo '.include $(CURDIR)/$(BUILD)/extracted/lna_core_cells.spice'; \
	  for c in lna_bias lna_ota lna_pdwake lna_buf lna_esd; do echo ".include $(CURDIR)/design/$$c.spice"; done; \
	  echo '.include $(CURDIR)/$(FLOW_OUT)/lna_seq.spice'; \
	  sed -e 1d -e 's#^\.include #.include $(CURDIR)/#' benches/cold_start.sp; } > $(COLD_OUT)/run.sp
	@echo "cold-start: ngspice on $(COLD_OUT)/run.sp (a few minutes)"
	cd $(COLD_OUT) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	@if grep -q -i -e 'error' -e 'failed' -e 'timestep too small' $(COLD_OUT)/run.log; then \
	  grep -i -e 'error' -e 'failed' -e 'timestep too small' $(COLD_OUT)/run.log; exit 1; fi
	@grep -E '^[a-z_0-9]+ *= ' $(COLD_OUT)/run.log
	$(PYTHON) -m tabwakelna.wake $(COLD_OUT)/wake.dat

# One M1 cell, outside CI: Magic's capacitance of the drawn cell against the model's
# pre_layout terms at M1's operating point, which the sp bench at tt gives
ONE_CELL := $(BUILD)/one_cell

.PHONY: one-cell
one-cell: all
	$(SIGNOFF) sim signoff/tabwakelna.toml sp --corner tt --samples 0 -j 2 --out $(ONE_CELL)/sp
	$(PYTHON) layout/one_cell.py --op $(ONE_CELL)/sp/spec/sp/tt/run.log

# The four sizing steps of the input stage (prints every size)
sizing:
	PDK=ihp-sg13g2 $(PYTHON) sizing/steps.py

# One bench at a time at tt, each with its mismatch samples where a row asks for them;
# then the rows' table that each run left.
typical: all
	@set -e; for b in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/tabwakelna.toml $$b --corner tt; \
	done
	@for b in $(BENCHES); do echo "---- $$b"; cat $(BUILD)/signoff/tabwakelna.sim.$$b/spec/table.md; done

# pytest, `signoff run` on every configuration, then signoff/pending
test: all
	$(PYTHON) -m pytest -q tests
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done
	@echo "---- signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The datasheet's curves and results table, from the last whole `signoff run` (its
# spec folder) and a sweep of the reference current's arrival in the wake bench at tt
DATASHEET_SWEEP  := $(BUILD)/datasheet/tiref
DATASHEET_TIREF  := 5n,15n,25n,35n,45n,60n,80n,100n
DATASHEET_SOURCE ?= signoff run signoff/tabwakelna.toml

datasheet: all
	test -f $(BUILD)/signoff/tabwakelna/spec/table.md || { echo "datasheet: run signoff run signoff/tabwakelna.toml first"; exit 1; }
	$(SIGNOFF) sim signoff/tabwakelna.toml wake --corner tt --samples 0 --at tiref=$(DATASHEET_TIREF) \
	  --out $(DATASHEET_SWEEP)
	$(PYTHON) doc/datasheet.py --source "$(DATASHEET_SOURCE)" \
	  --sweep-source "the wake sweep of make datasheet on commit $$(git rev-parse --short HEAD)"

# Crossings, outside CI (doc/crossings.md): the corners of crossings/tabwakelna.toml that the locked five do not
# cover, three at a time, one core each, without mismatch samples. The table is
# written even when a run fails, and then the target fails.
CROSSING_CONFIG  := crossings/tabwakelna.toml
CROSSING_CORNERS := ff_hot_low ss_hot_bcs ss_cold_bcs ff_hot_wcs ff_cold_wcs
CROSSING_BENCHES := sp pkg noise loop supply wake lgstep
CROSSING_JOBS    := 3
CROSSING_FLAGS   ?=

# The settled transient gain of the awake IP against its S21 under each integration
# setting, outside CI (benches/dev/tran_gain.sp, one case a run)
TRAN_GAIN_CORNER ?= tt
TRAN_GAIN_CASES  := 1,2,3,4,5,6,7,8,9,10,11

.PHONY: tran-gain
tran-gain: all
	$(SIGNOFF) sim benches/dev/tran_gain.toml tran_gain --corner $(TRAN_GAIN_CORNER) --samples 0 -j 2 \
	  --at case=$(TRAN_GAIN_CASES) --out $(BUILD)/tran_gain

# The sequencer's gate netlist at transistor level against the RTL's edges, outside CI:
# one run of benches/dev/seq_gates.sp at tt, with the deck's relative include made
# absolute, since it runs in SEQ_GATES_OUT
SEQ_GATES_OUT := $(BUILD)/seq_gates

.PHONY: seq-gates
seq-gates: flow
	rm -rf $(SEQ_GATES_OUT) && mkdir -p $(SEQ_GATES_OUT)
	cp $(KIT_NGSPICE)/.spiceinit $(SEQ_GATES_OUT)/.spiceinit
	echo 'set num_threads=1' >> $(SEQ_GATES_OUT)/.spiceinit
	{ sed -n 1p benches/dev/seq_gates.sp; \
	  echo '.lib $(KIT_NGSPICE)/models/cornerMOSlv.lib mos_tt'; \
	  echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'; \
	  sed -e 1d -e 's#^\.include #.include $(CURDIR)/#' benches/dev/seq_gates.sp; } > $(SEQ_GATES_OUT)/run.sp
	@echo "seq-gates: ngspice on $(SEQ_GATES_OUT)/run.sp"
	cd $(SEQ_GATES_OUT) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	@if grep -q -i -e 'error' -e 'failed' -e 'timestep too small' $(SEQ_GATES_OUT)/run.log; then \
	  grep -i -e 'error' -e 'failed' -e 'timestep too small' $(SEQ_GATES_OUT)/run.log; exit 1; fi
	@grep -E '^[a-z_0-9]+ = ' $(SEQ_GATES_OUT)/run.log

# The pkg bench with the bond wires varied, outside CI (doc/package-spread.md)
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
