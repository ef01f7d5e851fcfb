CONFIG := signoff/trackhold.toml
CORNER ?= tt
BENCH ?= sfdr
SAMPLES ?= 0
PYTHON_EXE ?= python3
CROSSINGS := ss_cold ff_low_hot ss_bcs ff_wcs
CROSSING_BENCHES := function swpair_track swpair_step holdsw_ron ota_ac ota_tran bias_op clkgen_tran startup step

.PHONY: all deps bench layout crossings unit test clean

all: bench

# python packages of the measurements, tests and plots, installed once
deps:
	@python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || python3 -m pip install -q -r requirements.txt

# one bench at one corner, printing its figures; SAMPLES=8 adds the mismatch run
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/$(BENCH)_$(CORNER)

layout: build/layout/swpair.gds

build/layout/swpair.gds: layout/swpair.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/swpair.py $@

doc/img/swpair.png: build/layout/swpair.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the crossing corners, outside CI; the figures of each run go to build/crossings/BENCH_CORNER.log
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/trackhold.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner \
	    > build/crossings/$${bench}_$$corner.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	done; done

unit: deps
	python3 -m pytest -q tests

test: unit layout
	signoff run signoff/swpair.toml
	signoff run $(CONFIG)

clean:
	rm -rf build spec
