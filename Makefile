# divtap build

.PHONY: all seq

all: seq

# Sequencer for d_cosim
seq: build/seq/divtap_seq.vvp

build/seq/divtap_seq.vvp: rtl/divtap_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
