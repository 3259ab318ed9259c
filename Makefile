# divtap build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps seq model model-cards model-records layout lef flow test chain signoff crossings crossings-hv offset300 psrr-extra blocks rules plots clean

all: seq model layout

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir pytest numpy klayout

# Sequencer for d_cosim
seq: build/seq/divtap_seq.vvp

build/seq/divtap_seq.vvp: rtl/divtap_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Verilog-A model of the analog top
model: build/model/divtap.osdi

build/model/divtap.osdi: model/divtap.va
	mkdir -p $(@D)
	openvaf $< -o $@

# Model cards of the three corners, fitted by the model bench
# A card is copied only from a run whose model agrees with the transistors.
CORNERS := tt_1p20V_25C ss_1p08V_0C ff_1p32V_100C
model-cards: deps seq layout
	@mkdir -p build/model_cards model/cards
	@for corner in $(CORNERS); do \
	  signoff sim signoff/divtap.toml model --corner $$corner --out build/model_cards/$$corner \
	    > build/model_cards/$$corner.log 2>&1; grep '^row' build/model_cards/$$corner.log; \
	  grep -q '^row model_agreement, met' build/model_cards/$$corner.log || exit 1; \
	  cp build/model_cards/$$corner/spec/model/$$corner/divtap_card.mod model/cards/$$corner.mod || exit 1; \
	  echo "wrote model/cards/$$corner.mod"; done

# Settling of every code step and the absolute error over 300 mismatch samples by the model, outside CI
model-records: model-cards
	@for corner in $(CORNERS); do \
	  $(PYTHON) benches/model/records.py build/model_cards/$$corner/spec/model/$$corner \
	    build/model_records/$$corner --jobs $(JOBS) || exit 1; done

# Layouts from the kit's PCells
# Every KLayout run gets its own TMPDIR, because the kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them after loading; two runs sharing one folder
# delete each other's files.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT)
KLAYOUT_END = ; status=$$?; rm -rf $$tmp; exit $$status
LEAVES := divtap_string divtap_tree divtap_decode divtap_core
layout: $(LEAVES:%=build/gds/%.gds) build/gds/divtap.gds

# The analog top places the leaves' own GDS
build/gds/divtap.gds: $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: scripts/layout/%.py
	mkdir -p $(@D)
	$(KLAYOUT_RUN) -rd out=$@ -r $< $(KLAYOUT_END)

# LEF abstract of the analog top, written by Magic from its GDS
lef: build/lef/divtap.lef

build/lef/divtap.lef: build/gds/divtap.gds scripts/write_lef.py
	$(PYTHON) scripts/write_lef.py $< divtap $@

# Sequencer through the OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) scripts/flow/seq_flow.py

# Unit tests of the measurement code
test: deps seq
	$(PYTHON) -m pytest -q tests

# Whole chain at the typical corner
chain: deps seq layout
	signoff sim signoff/divtap.toml chain --corner tt_1p20V_25C

# Every configuration, whole, then what is still open
signoff: deps seq model layout lef
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# Shortest benches at the corner crossings, outside CI
CROSSINGS := ff_1p08V_100C ss_1p32V_0C ss_1p08V_100C_rbcs ss_1p08V_100C_rwcs ff_1p32V_0C_rwcs ss_1p08V_0C_rbcs
crossings: deps seq layout
	@for corner in $(CROSSINGS); do for bench in transfer stability settling psrr wake; do \
	  signoff sim benches/crossings/divtap_crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$${bench}_$$corner | grep '^row' || exit 1; done; done

# The 3.3 V variant's crossings outside CI: skewed processes and the two supplies apart
HV_CROSSINGS := sf_1p20V_2p97V_100C fs_1p20V_2p97V_0C ss_1p08V_3p63V_0C ff_1p32V_2p97V_100C
crossings-hv: deps seq layout
	@for corner in $(HV_CROSSINGS); do for bench in stability transfer supply_loss power_up; do \
	  signoff sim benches/crossings/divtap_hv_crossings.toml $$bench --corner $$corner \
	    --out build/crossings_hv/$${bench}_$$corner | grep '^row' || exit 1; done; done

# Offset over 300 mismatch samples at one corner, outside CI
CORNER ?= tt_1p20V_25C
JOBS ?= 2
offset300: deps seq layout
	signoff sim signoff/divtap.toml offset --corner $(CORNER) --samples 300 -j $(JOBS) --out build/offset300/$(CORNER)

# PSRR with 5 pF on the IBIAS pin and with the core and decode supplies rippled apart, outside CI
psrr-extra: deps seq layout
	@for corner in $(CORNERS); do for bench in psrr_pin5p psrr_core psrr_decode; do \
	  signoff sim benches/psrr_extra/divtap_psrr_extra.toml $$bench --corner $$corner \
	    --out build/psrr_extra/$${bench}_$$corner | grep "^$$bench " || exit 1; done; done

# Block checking decks, outside CI
# The kit's .spiceinit is copied into the run folder at run time, not kept in the project.
blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	@for deck in benches/blocks/*.sp; do echo "== $$deck"; \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck 2>&1 | grep -E '^[a-z_0-9]+ *= |^length|rror') || exit 1; done

# Latch-up and wide-metal rules on the drawn leaves and the top
rules: layout
	@for cell in $(LEAVES) divtap; do $(PYTHON) scripts/rules.py build/gds/$$cell.gds $$cell --require-clean || exit 1; done

# Datasheet curves
plots: deps seq layout
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/plot_datasheet.py
	$(KLAYOUT_RUN) -rd png=doc/plots/core_layout.png -rd width=450 -r scripts/layout/plot_layout.py $(KLAYOUT_END)
	$(KLAYOUT_RUN) -rd gds=build/gds/divtap.gds -rd png=doc/plots/macro_layout.png -rd width=450 -r scripts/layout/plot_layout.py $(KLAYOUT_END)

clean:
	rm -rf build
