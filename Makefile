PYTHON ?= python3
CONFIG := signoff/susquad.toml

.PHONY: all setup rtl test system logic flow signoff crossings stop-sweep tables layout rules plots clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout gdstk matplotlib

build/rtl/band_search.vvp: rtl/band_search.sv rtl/band_search_cosim.sv benches/cosim/build_vvp.sh
	sh benches/cosim/build_vvp.sh

rtl: build/rtl/band_search.vvp

test: setup
	$(PYTHON) -m pytest -q

system: setup rtl layout
	signoff sim $(CONFIG) system --corner typ

logic:
	$(PYTHON) benches/logic.py

flow:
	sh flow/run.sh

signoff: setup rtl layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/crossings.toml
	signoff run signoff/schematic.toml

CROSSINGS := slow_hot,fast_low,slow_bcs,fast_wcs
ALL_CORNERS := typ,slow,fast,$(CROSSINGS)

crossings: setup rtl layout
	signoff sim benches/crossings.toml system startup bands tuned buffer_loop model pnoise poweroff powerdown kick stop_band pushing --corner $(CROSSINGS) --samples 0 --out build/crossings

# the stop and restart at the fastest and slowest ring and on each corner's chosen band
stop-sweep: setup layout
	signoff sim benches/stop_sweep.toml powerdown --corner $(ALL_CORNERS) --at band=0 --at vlevel=0.9 --samples 0 --out build/stop-sweep/fastest
	signoff sim benches/stop_sweep.toml powerdown --corner $(ALL_CORNERS) --at band=15 --at vlevel=0.5 --at tfall=14e-9 --at tstep=2e-9 --at tend=35e-9 --samples 0 --out build/stop-sweep/slowest
	for pair in typ:7 slow:1 fast:15 slow_hot:1 fast_low:14 slow_bcs:2 fast_wcs:11; do \
	  signoff sim benches/stop_sweep.toml powerdown --corner $${pair%%:*} --at band=$${pair##*:} --at vlevel=0.9 --samples 0 --out build/stop-sweep/chosen_$${pair%%:*} || exit 1; \
	done

tables:
	$(PYTHON) sizing/devtables.py

layout: build/gds/sq_core.gds

build/gds/sq_core.gds: layout/sq_core.py layout/devices.py | setup
	$(PYTHON) layout/sq_core.py

plots: setup layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_image.py

rules: setup layout
	PYTHONPATH=python $(PYTHON) -m susquad.layout_rules build/gds/sq_core.gds --top sq_core

clean:
	rm -rf build
