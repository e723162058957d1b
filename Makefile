PYTHON ?= python3
CONFIG := signoff/susquad.toml

.PHONY: all setup rtl test system signoff crossings tables clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

build/rtl/band_search.vvp: rtl/band_search.sv rtl/band_search_cosim.sv benches/cosim/build_vvp.sh
	sh benches/cosim/build_vvp.sh

rtl: build/rtl/band_search.vvp

test: setup
	$(PYTHON) -m pytest -q

system: setup rtl
	signoff sim $(CONFIG) system --corner typ

signoff: setup rtl
	signoff run $(CONFIG)

crossings: setup rtl
	for corner in slow_hot fast_low slow_bcs fast_wcs; do \
	  signoff sim benches/crossings.toml startup --corner $$corner && \
	  signoff sim benches/crossings.toml system --corner $$corner || exit 1; \
	done

tables:
	$(PYTHON) sizing/devtables.py

clean:
	rm -rf build
