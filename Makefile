CONFIG := signoff/trackhold.toml
CORNER ?= tt
BENCH ?= sfdr
SAMPLES ?= 0
NOISE_RUN ?= tt_temp_85
VENV := build/venv

# python3 outside the virtual environment: it makes the environment, and runs the layout scripts
# unless PYTHON_EXE names the interpreter that has the klayout module
BASE_PYTHON := $(firstword $(wildcard $(addsuffix /python3,$(filter-out $(CURDIR)/$(VENV)/bin,$(subst :, ,$(PATH))))))
PYTHON_EXE ?= $(BASE_PYTHON)

# every python3 of the recipes, of signoff's post scripts and of the tests is the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CROSSINGS := ff_low_hot ss_bcs ff_wcs ss_high_hot
CROSSING_BENCHES := function loop swpair_track swpair_step holdsw_ron ota_ac ota_op ota_tran bias_op clkgen_tran startup step

.PHONY: all deps kit runs bench model layout plots crossings unit test clean

all: bench

# python packages of the measurements, tests and plots, in a virtual environment because a
# distribution's python3 refuses pip install
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "make: install Python 3 with its venv module, so that python3 is on PATH, and run make again." >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

kit:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/ihp-sg13g2" || \
	  { echo "make: set PDK_ROOT to the folder that holds the IHP SG13G2 kit (the one with ihp-sg13g2 in it) and run make again." >&2; exit 1; }

# one bench at one corner, printing its figures; SAMPLES=8 adds the mismatch run
bench: kit deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/$(BENCH)_$(CORNER)

# the real-number model and its block simulations at one corner; 6 min 25 s at tt and 8 min 24 s at
# ss_cold on one thread (signoff sim of 4255160 and caf1253, two at once, 2026-12-26)
model: kit deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

layout: build/layout/swpair.gds

build/layout/swpair.gds: layout/swpair.py | kit
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/swpair.py $@

doc/img/swpair.png: build/layout/swpair.gds layout/plot.py | kit
	$(PYTHON_EXE) layout/plot.py $< $@

# the datasheet's curves, from the run folders of the last signoff run of the whole circuit
RUNS := build/signoff/trackhold/spec
PLOT_RUNS := $(RUNS)/sfdr/tt $(RUNS)/step/tt $(RUNS)/loop/tt $(RUNS)/noise/$(NOISE_RUN) $(RUNS)/model/tt

runs:
	@for run in $(PLOT_RUNS); do test -d $$run || \
	  { echo "make: $$run is missing, so run make test first to leave the run folders that make plots draws from." >&2; exit 1; }; done

plots: runs kit deps doc/img/swpair.png
	PYTHONPATH=. python3 doc/plots.py --sfdr $(RUNS)/sfdr/tt --step $(RUNS)/step/tt --loop $(RUNS)/loop/tt \
	  --noise $(RUNS)/noise/$(NOISE_RUN) --model $(RUNS)/model/tt --out doc/img

# the crossing corners, outside CI: make -k -j4 crossings; each run's figures go to
# build/crossings/BENCH@CORNER.log
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSSING_RUNS)

build/crossings/%.log: | kit deps build/layout/swpair.gds
	mkdir -p build/crossings
	signoff sim crossings/trackhold.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

unit: deps
	python3 -m pytest -q tests

test: kit unit layout
	signoff run signoff/swpair.toml
	signoff run $(CONFIG)

clean:
	rm -rf build spec
