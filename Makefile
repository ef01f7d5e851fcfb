CONFIG := signoff/trackhold.toml
CORNER ?= tt
BENCH ?= sfdr
SAMPLES ?= 0
NOISE_RUN ?= tt_temp_85
JOBS ?= 8
VENV := build/venv

# python3 outside the virtual environment: it makes the environment, and runs the layout scripts
# unless PYTHON_EXE names the interpreter that has the klayout module
BASE_PYTHON := $(firstword $(wildcard $(addsuffix /python3,$(filter-out $(CURDIR)/$(VENV)/bin,$(subst :, ,$(PATH))))))
PYTHON_EXE ?= $(BASE_PYTHON)

# every python3 of the recipes, of signoff's post scripts and of the tests is the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CROSSINGS := ff_low_hot ss_bcs ff_wcs ss_high_hot
CROSSING_BENCHES := function loop swpair_track swpair_step holdsw_ron ota_ac ota_op ota_tran bias_op clkgen_tran startup step \
  boost_start_gnd boost_start_vdd

.PHONY: all deps kit runs bench model mismatch layout plots crossings unit test clean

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

# the sfdr bench's fixed-seed mismatch set at one corner, outside CI: make mismatch CORNER=ss_hot
# prints each seed's figures and the worst against 74 dB and keeps them in build/mismatch_CORNER.log,
# which is written whether the set meets the limit or not, because a miss goes into the datasheet too
MISMATCH_OUT ?= build/mismatch_$(CORNER)
MISMATCH_LOG ?= build/mismatch_$(CORNER).log

mismatch: kit deps layout
	@mkdir -p $(dir $(MISMATCH_LOG))
	@{ echo "make mismatch: sfdr at $(CORNER), 8 seeds, started $$(date -u '+%F %T') UTC at commit $$(git rev-parse --short HEAD)"; \
	  signoff sim $(CONFIG) sfdr --corner $(CORNER) --samples 8 -j $(JOBS) --out $(MISMATCH_OUT) 2>&1; sim=$$?; \
	  echo "signoff sim exit status $$sim, ended $$(date -u '+%F %T') UTC"; \
	  python3 -m measure.mismatch $(MISMATCH_OUT) --corner $(CORNER) --samples 8 --limit 74 2>&1; summary=$$?; \
	  test $$sim -eq 0 && test $$summary -eq 0; } > $(MISMATCH_LOG); status=$$?; cat $(MISMATCH_LOG); exit $$status

layout: build/layout/swpair.gds

build/layout/swpair.gds: layout/swpair.py | kit
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/swpair.py $@

doc/img/swpair.png: build/layout/swpair.gds layout/plot.py | kit
	$(PYTHON_EXE) layout/plot.py $< $@

# the datasheet's curves, from the run folders of the last signoff run of the whole circuit
RUNS := build/signoff/trackhold/spec
PLOT_RUNS := $(RUNS)/sfdr/tt $(RUNS)/step/tt $(RUNS)/loop/tt $(RUNS)/noise/$(NOISE_RUN) $(RUNS)/model/tt $(RUNS)/step/ss_hot

runs:
	@for run in $(PLOT_RUNS); do test -d $$run || \
	  { echo "make: $$run is missing, so run make test first to leave the run folders that make plots draws from." >&2; exit 1; }; done

plots: runs kit deps doc/img/swpair.png
	PYTHONPATH=. python3 doc/plots.py --sfdr $(RUNS)/sfdr/tt --step $(RUNS)/step/tt --loop $(RUNS)/loop/tt \
	  --noise $(RUNS)/noise/$(NOISE_RUN) --model $(RUNS)/model/tt --step12 $(RUNS)/step/ss_hot --out doc/img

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

# the tests and both sign-offs start together, and their logs are printed in that order at the end.
# The whole circuit's run does not read the pair's, and its model benches and fault rerun leave cores
# idle at its end, so the pair's five minutes no longer add to CI's time.
test: kit deps layout
	@mkdir -p build
	@python3 -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	  signoff run signoff/swpair.toml > build/swpair.log 2>&1 & swpair=$$!; \
	  signoff run $(CONFIG) > build/trackhold.log 2>&1; trackhold=$$?; \
	  wait $$unit; unit_status=$$?; wait $$swpair; swpair_status=$$?; \
	  for log in unit swpair trackhold; do echo "make test: build/$$log.log"; cat build/$$log.log; done; \
	  test $$unit_status -eq 0 && test $$swpair_status -eq 0 && test $$trackhold -eq 0

clean:
	rm -rf build spec
