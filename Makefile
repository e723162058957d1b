PYTHON ?= python3
CONFIG := signoff/susquad.toml

.PHONY: all setup rtl test system signoff tables clean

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

tables:
	$(PYTHON) sizing/devtables.py

clean:
	rm -rf build
