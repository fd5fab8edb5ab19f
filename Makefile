# tabwakelna: builds what the benches and the sign-off read.
#   make        everything below
#   make rtl    the sequencer RTL, compiled for the benches' d_cosim (Icarus)

IVERILOG  ?= iverilog
BUILD     := build

RTL_TOP   := lna_seq
RTL_SRC   := rtl/lna_seq.sv rtl/lna_seq_icg.sv
RTL_VVP   := $(BUILD)/rtl/$(RTL_TOP).vvp

.DELETE_ON_ERROR:
.PHONY: all rtl

all: rtl

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SRC) | $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -s $(RTL_TOP) -o $@ $(RTL_SRC)

$(BUILD)/rtl:
	mkdir -p $@
