# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of lodrivesegdac
# ----------------------------------------------------------------------------

CONFIG       := signoff/lodrivesegdac.toml
ARRAY_CONFIG := signoff/unit_array.toml
ROW_CONFIG   := signoff/switch_row.toml
PYTHON       ?= python3
CORNERS      := tt,ss_cold,ff_hot
SIM          := signoff sim $(CONFIG)

.PHONY: all build cosim flow generated test tt corners mismatch inl model sfdr dwa plots crossings check clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# The array's and the switch row's GDS are built too, because every deck
# simulates them extracted, the row from the finger-merged netlist that pex
# writes, and so is the routed decoder, whose per-line delays every whole-DAC
# deck reads from build/flow/decoder_delays.inc.
build: cosim pex flow

cosim:
	bash scripts/build_cosim.sh

FLOW_SOURCES := rtl/decoder.sv flow/config.mk flow/decoder.sdc flow/flow.sh flow/flow_timing.tcl

flow: build/flow/decoder_delays.inc

build/flow/decoder_delays.inc: $(FLOW_SOURCES)
	bash flow/flow.sh

# Netlists, fixtures and vector files written by scripts; committed
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_switch_row.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/stimulus.py tests/cases

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

tt: build
	$(SIM) boundary glitch fullscale --corner tt

corners: build
	$(SIM) boundary glitch fullscale headroom slice --corner $(CORNERS)

mismatch: build
	$(SIM) mismatch --samples 20 --corner $(CORNERS)

inl:
	$(PYTHON) scripts/inl_table.py build/signoff

# The model against the whole DAC at typical, the model's SFDR records in
# both modes with the timing run's skews (10 seeds at every corner, where CI
# takes 10 at tt and 2 at ss_cold and ff_hot) and the DWA mode against the
# whole DAC (2 seeds at every corner)
model: build
	$(SIM) model --corner tt --samples 2

sfdr: build
	$(SIM) sfdr --corner $(CORNERS) --samples 10

dwa: build
	$(SIM) dwa --corner $(CORNERS) --samples 2

# Datasheet plots from the runs of the last signoff run (needs matplotlib)
PLOT_RUNS  ?= build/signoff/lodrivesegdac
PLOT_LABEL ?= signoff run, $$(git rev-parse --short HEAD)

plots:
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc --label "$(PLOT_LABEL)"

# Each block's shortest bench at the crossing corners that no locked corner
# reaches. The headroom and slice benches also run at the supply split both
# ways and at 85 C with 1.08 V there, because their crossing rows ask for it,
# so only the block benches need the split corners of their own. A bench that
# misses a figure does not stop the sweep; the table says so.
CROSS_CONFIG  := sweeps/crossings.toml
CROSS_CORNERS := sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_high,ss_cold_bcs,ff_hot_wcs
BLOCK_CORNERS := sf_cold_dhi,sf_cold_ahi,fs_cold_dhi,fs_cold_ahi,ss_cold_dhi,ff_hot_dhi,ss_hot_low,ff_hot_low
ROW_BENCHES   := headroom slice
BLOCK_BENCHES := bias_block latch_block driver_block tree_block

crossings: build
	mkdir -p build/signoff
	for bench in $(ROW_BENCHES); do \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) > build/signoff/crossings.$$bench.log 2>&1 || true; \
	done
	for bench in $(BLOCK_BENCHES); do \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS),$(BLOCK_CORNERS) > build/signoff/crossings.$$bench.log 2>&1 || true; \
	done
	# The array bench reads each sink's Vdsat by device probe, which the
	# extracted array does not keep, so it runs on the schematic array. Its
	# figures are an operating point, which the extracted capacitors do not move.
	signoff sim $(CROSS_CONFIG) array_block --schematic --corner $(CROSS_CORNERS),$(BLOCK_CORNERS) > build/signoff/crossings.array_block.log 2>&1 || true
	$(PYTHON) scripts/crossings.py build/signoff "make crossings, $$(git rev-parse --short HEAD), $$(date -u +%F)" > build/crossings.md
	mv build/crossings.md doc/crossings.md
	@echo "crossings: table in doc/crossings.md"

# ----------------------------------------------------------------------------
# Sign-off, as CI runs it
# ----------------------------------------------------------------------------

check: test
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)
	signoff run $(ROW_CONFIG)

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
ARRAY_GDS  := build/gds/unit_array.gds

.PHONY: layout pex

layout:
	$(PYTHON_EXE) layout/unit_array.py $(ARRAY_GDS)
	$(PYTHON_EXE) layout/switch_row.py

pex: layout
	signoff extract $(ARRAY_CONFIG) unit_array
	signoff extract $(ROW_CONFIG) switch_row output_bus
	$(PYTHON) scripts/merge_fingers.py spice/switch_row.spice build/extracted/switch_row.spice build/extracted/switch_row.merged.spice
	$(PYTHON_EXE) layout/switch_row.py --report
