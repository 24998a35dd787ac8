# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of lodrivesegdac
# ----------------------------------------------------------------------------

CONFIG  := signoff/lodrivesegdac.toml
PYTHON  ?= python3
CORNERS := tt,ss_cold,ff_hot
SIM     := signoff sim $(CONFIG)

.PHONY: all build cosim generated test tt corners mismatch inl crossings check clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: cosim

cosim:
	bash scripts/build_cosim.sh

# Netlists, fixtures and vector files written by scripts; committed
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_top.py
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

mismatch:
	$(SIM) mismatch --samples 20 --corner $(CORNERS)

inl:
	$(PYTHON) scripts/inl_table.py build/signoff

# Each block's shortest bench at every corner of signoff/crossings.toml. A
# bench that misses a figure does not stop the sweep; the table says so.
CROSS_CONFIG  := signoff/crossings.toml
CROSS_CORNERS := sf_cold,fs_cold,sf_hot,fs_hot,sf_cold_dhi,sf_cold_ahi,fs_cold_dhi,fs_cold_ahi,ss_cold_high,ss_hot_low,ff_hot_low,ff_hot_dhi,ss_cold_dhi,ss_cold_bcs,ff_hot_wcs
CROSS_BENCHES := headroom slice array_block bias_block latch_block driver_block tree_block

crossings: build
	for bench in $(CROSS_BENCHES); do \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) > build/signoff/crossings.$$bench.log 2>&1 || true; \
	done
	$(PYTHON) scripts/crossings.py build/signoff "make crossings, $$(git rev-parse --short HEAD), $$(date -u +%F)" > build/crossings.md
	@echo "crossings: table in build/crossings.md"

# ----------------------------------------------------------------------------
# Sign-off, as CI runs it
# ----------------------------------------------------------------------------

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
