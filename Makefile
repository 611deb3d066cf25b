# isochron-wire: characterisation of IHP SG13G2 cells from our own ngspice runs

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)

CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nand2b_1 sg13g2_xnor2_1 sg13g2_a221oi_1 sg13g2_mux4_1 sg13g2_buf_8 sg13g2_ebufn_2 \
	sg13g2_dfrbp_1
SAMPLE := sg13g2_nand2b_1 sg13g2_xnor2_1 sg13g2_a221oi_1 sg13g2_ebufn_2
# A flop corner costs about as much as the rest of the sample together, so CI rebuilds the flop at
# the reference corner alone.
SAMPLE_FLOPS := sg13g2_dfrbp_1
# tt gives the driver edge that signoff replays. The other reference corners are the kit's slow and
# fast combinations; CI does not rebuild them, and signoff judges their committed libraries.
REFERENCE := tt_1p20V_25C
KIT_CORNERS := ss_1p08V_125C ff_1p32V_m40C
NEW := ss_1p08V_150C ss_1p14V_125C ff_1p26V_m40C
# CI rebuilds the sample at the reference corner and the hottest new corner
SAMPLED := $(REFERENCE) ss_1p08V_150C
CORNERS := $(REFERENCE) $(NEW) $(KIT_CORNERS)
# A reference corner's library goes to lib/reference/, a new corner's to lib/.
# The edge shape given to signoff, the one whose worst row isochron stimulus finds least
SHAPE := mean
library = $(if $(filter $(1),$(REFERENCE) $(KIT_CORNERS)),lib/reference/$(1).lib,lib/$(1).lib)
# The wire-load model that every library carries, fitted by isochron wires
WIRE_LOAD := lib/wire_load.toml
# The side states that share a when group, the same at every corner (isochron groups)
GROUPS := cells/groups.toml
same = { cmp -s $(1) $(2) || { echo "$(2) differs from what isochron wires writes now; run make wires-lib"; exit 1; }; }
layer_rc = $(if $(filter $(1),$(REFERENCE) $(KIT_CORNERS)),lib/reference/$(1).rc.tcl,lib/$(1).rc.tcl)

.PHONY: all test unit sample signoff pending bench bench-sequential reports clean wires wires-lib groups together

all: $(BIN)/isochron
	$(BIN)/isochron waveform --corner $(REFERENCE) --shape $(SHAPE)
	$(MAKE) wires-lib
	$(foreach corner,$(CORNERS),$(BIN)/isochron characterise --corner $(corner) --cells $(CELLS) -j $(JOBS) \
		--wire-load $(WIRE_LOAD) --groups $(GROUPS) --pending signoff/pending --out $(call library,$(corner)) \
		--report build/reports/$(corner).json &&) true
	$(MAKE) sample signoff paths paths-report ring ring-report reports

$(BIN)/isochron: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "isochron needs Python 3.11 or newer"'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# The single-threaded steps run two at a time, then the sample and the steps that read it.
test: $(BIN)/isochron
	$(MAKE) --output-sync=target -j 2 unit wires ring together
	$(MAKE) sample signoff paths pending

unit: $(BIN)/isochron
	$(BIN)/python -m pytest -q

sample: $(BIN)/isochron
	$(foreach corner,$(SAMPLED),$(BIN)/isochron characterise --corner $(corner) \
		--cells $(SAMPLE) $(if $(filter $(corner),$(REFERENCE)),$(SAMPLE_FLOPS)) -j $(JOBS) \
		--wire-load $(WIRE_LOAD) --groups $(GROUPS) --pending signoff/pending --out build/sample/$(corner).lib \
		--report build/sample/$(corner).json &&) true

# Layer RC, the pi against the segments and the wire-load model at every corner. CI writes its own
# copies and compares them with the committed files, which wires-lib writes.
wires: $(BIN)/isochron
	mkdir -p build/wires
	$(foreach corner,$(CORNERS),$(BIN)/isochron wires --corner $(corner) --tcl build/wires/$(corner).rc.tcl \
		--json build/wires/$(corner).json --model build/wires/wire_load.toml && \
		$(call same,build/wires/$(corner).rc.tcl,$(call layer_rc,$(corner))) &&) true
	$(call same,build/wires/wire_load.toml,$(WIRE_LOAD))

wires-lib: $(BIN)/isochron
	mkdir -p build/wires
	$(foreach corner,$(CORNERS),$(BIN)/isochron wires --corner $(corner) --tcl $(call layer_rc,$(corner)) \
		--json build/wires/$(corner).json --model $(WIRE_LOAD) --report reports/wire_load.md &&) true

# Every corner's committed library in one OpenSTA session, which warns on any timing group that one
# corner has and another lacks
together: $(BIN)/isochron
	$(BIN)/isochron together --corners-list $(CORNERS) --libs $(foreach corner,$(CORNERS),$(call library,$(corner)))

# Regroups every pin over the probe points of every corner, running any that the cache lacks. Run
# it after a change to corners.toml or to a cell's arcs; a characterisation whose merged states no
# longer agree stops and asks for it.
groups: $(BIN)/isochron
	$(BIN)/isochron groups --cells $(CELLS) -j $(JOBS) --out $(GROUPS)

signoff:
	mkdir -p build
	signoff run signoff/sg13g2.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending: $(BIN)/isochron
	$(BIN)/isochron pending signoff/pending --summaries $(foreach corner,$(SAMPLED),build/sample/$(corner).json)

reports: $(BIN)/isochron
	$(BIN)/isochron centres -j $(JOBS) --corners-list $(CORNERS) --libs $(foreach corner,$(CORNERS),$(call library,$(corner))) \
		--out reports/enable_centres.md
	$(BIN)/isochron stimulus --corners-list $(CORNERS) --cells $(CELLS) --shape $(SHAPE) -j $(JOBS) --out reports/stimulus.md
	$(foreach corner,$(CORNERS),$(BIN)/isochron report --corner $(corner) --summary build/reports/$(corner).json \
		--signoff build/signoff/sg13g2/report.json --wires build/wires/$(corner).json --out reports/$(corner).md &&) true
	$(foreach corner,$(REFERENCE) $(KIT_CORNERS),$(BIN)/isochron histograms --corner $(corner) \
		--csv build/signoff/sg13g2/models/reference.$(corner).csv --signoff build/signoff/sg13g2/report.json \
		--lib $(call library,$(corner)) --out reports/histograms_$(corner).md &&) true

.PHONY: paths paths-report pincap-study ring ring-report

# Every corner is timed before the target fails, so each corner's figures are printed.
paths: $(BIN)/isochron
	mkdir -p build/paths
	status=0; \
	$(foreach corner,$(CORNERS),$(BIN)/isochron paths -j $(JOBS) --corner $(corner) --lib $(call library,$(corner)) \
		--json build/paths/$(corner).json || status=1;) \
	exit $$status

# The ring at every corner against ngspice; every corner is run before the target fails.
ring: $(BIN)/isochron
	mkdir -p build/ring
	status=0; \
	$(foreach corner,$(CORNERS),$(BIN)/isochron ring --corner $(corner) --lib $(call library,$(corner)) \
		--wire-load $(WIRE_LOAD) --json build/ring/$(corner).json || status=1;) \
	exit $$status

ring-report: $(BIN)/isochron
	$(BIN)/isochron ring-report --json $(foreach corner,$(CORNERS),build/ring/$(corner).json) \
		--out reports/ring_period.md --csv reports/ring_period.csv

paths-report: $(BIN)/isochron
	$(BIN)/isochron paths-report --json $(foreach corner,$(CORNERS),build/paths/$(corner).json) --out reports/paths.md

# Every candidate pin capacitance definition timed on the paths at every corner; the winner must be
# the one in the code.
pincap-study: $(BIN)/isochron
	$(foreach corner,$(CORNERS),$(BIN)/isochron characterise --corner $(corner) --cells $(CELLS) -j $(JOBS) \
		--groups $(GROUPS) --pending signoff/pending --out build/study/$(corner).lib --report build/study/$(corner).json \
		--candidates build/study/$(corner) &&) true
	$(BIN)/isochron pincap-study -j $(JOBS) --corners-list $(CORNERS) --study build/study --out reports/pin_capacitance.md

bench: $(BIN)/isochron
	$(BIN)/isochron bench --corners $(CORNERS) --cells $(CELLS) -j $(JOBS) --full-grid-corners $(REFERENCE) \
		--out reports/bench.md --before reports/bench_before.md

# The flops at the reference corner alone, counted before they run at every corner
bench-sequential: $(BIN)/isochron
	$(BIN)/isochron bench --corners $(REFERENCE) --cells $(SAMPLE_FLOPS) -j $(JOBS) --out reports/bench_sequential.md

clean:
	rm -rf build
