CONFIG := signoff/trackhold.toml
CORNER ?= tt
BENCH ?= sfdr
SAMPLES ?= 0
NOISE_RUN ?= tt_temp_85
PYTHON_EXE ?= python3
CROSSINGS := ss_cold ff_low_hot ss_bcs ff_wcs
CROSSING_BENCHES := function swpair_track swpair_step holdsw_ron ota_ac ota_tran bias_op clkgen_tran startup step

.PHONY: all deps bench model layout plots crossings unit test clean

all: bench

# python packages of the measurements, tests and plots, installed once
deps:
	@python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || python3 -m pip install -q -r requirements.txt

# one bench at one corner, printing its figures; SAMPLES=8 adds the mismatch run
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/$(BENCH)_$(CORNER)

# the real-number model and its block simulations at one corner; 6 min 42 s at tt and 7 min 41 s at
# ss_cold on one thread (signoff sim, 2026-12-25)
model: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

layout: build/layout/swpair.gds

build/layout/swpair.gds: layout/swpair.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/swpair.py $@

doc/img/swpair.png: build/layout/swpair.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the datasheet's curves, from the run folders of the last signoff run of the whole circuit
RUNS := build/signoff/trackhold/spec
plots: deps doc/img/swpair.png
	PYTHONPATH=. python3 doc/plots.py --sfdr $(RUNS)/sfdr/tt --step $(RUNS)/step/tt --loop $(RUNS)/loop/tt \
	  --noise $(RUNS)/noise/$(NOISE_RUN) --model $(RUNS)/model/tt --out doc/img

# the crossing corners, outside CI: make -k -j4 crossings; each run's figures go to
# build/crossings/BENCH@CORNER.log
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSSING_RUNS)

build/crossings/%.log: | build/layout/swpair.gds
	mkdir -p build/crossings
	signoff sim crossings/trackhold.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

unit: deps
	python3 -m pytest -q tests

test: unit layout
	signoff run signoff/swpair.toml
	signoff run $(CONFIG)

clean:
	rm -rf build spec
