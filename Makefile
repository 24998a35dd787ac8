# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of lodrivesegdac
# ----------------------------------------------------------------------------

CONFIG  := signoff/lodrivesegdac.toml
PYTHON  ?= python3
CORNERS := tt,ss_cold,ff_hot
SIM     := signoff sim $(CONFIG)

.PHONY: all build cosim generated test tt corners mismatch inl check clean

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

# ----------------------------------------------------------------------------
# Sign-off, as CI runs it
# ----------------------------------------------------------------------------

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
