# divtap build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps seq test chain signoff clean

all: seq

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir pytest numpy

# Sequencer for d_cosim
seq: build/seq/divtap_seq.vvp

build/seq/divtap_seq.vvp: rtl/divtap_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Unit tests of the measurement code
test: deps seq
	$(PYTHON) -m pytest -q tests

# Whole chain at the typical corner
chain: deps seq
	signoff sim signoff/divtap.toml chain --corner tt_1p20V_25C

# Every configuration, whole
signoff: deps seq
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@cat signoff/pending

clean:
	rm -rf build
