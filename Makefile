# ------------------------------------------------------------------------------
# Makefile    Build, test and demo targets of MISFIT
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install build test signoff demo crossings response datasheet clean

all: build

# ---- Python packages -----------------------------------------------------------
install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ---- Calibration logic for the co-simulation ------------------------------------
build: build/cosim/misfit_cal.vvp layout extract

build/cosim/misfit_cal.vvp: rtl/misfit_cal.sv benches/misfit_cal_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s misfit_cal_cosim -o $@ $^

# ---- Layout of the op-amp with its trim DAC --------------------------------------
PYTHON_EXE ?= python3

.PHONY: layout extract
layout: build/layout/misfit_opamp.gds

build/layout/misfit_opamp.gds: $(wildcard layout/*.py) ip/misfit_opamp.spice ip/misfit_trimdac.spice
	$(PYTHON_EXE) layout/opamp.py build/layout

# Magic's flat extraction, then one instance for each device's parallel fingers
extract: build/extracted/misfit_opamp.folded.spice

build/extracted/misfit_opamp.folded.spice: build/layout/misfit_opamp.gds misfit/fold.py
	signoff extract -D folded= signoff/opamp.toml misfit_opamp
	$(PYTHON) -m misfit.fold build/extracted/misfit_opamp.spice $@

# ---- Tests and sign-off ----------------------------------------------------------
test: install build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ---- Demo: the whole filter at tt ------------------------------------------------
demo: install build
	signoff sim signoff/misfit.toml filter_tone --corner tt
	mkdir -p build/demo
	$(PYTHON) -m misfit.plot build/signoff/misfit.sim.filter_tone/spec/filter_tone/tt/tone.txt build/demo/filter_tone_tt.png 1.8

# ---- Corner crossings, outside CI -----------------------------------------------
# The short benches at the crossings of process, supply, temperature and passives
# that the three sign-off corners leave out. The table is copied to doc/ whether
# or not every row holds.
crossings: build
	$(PYTHON) -m misfit.crossings build/crossings/crossings.toml
	-signoff run build/crossings/crossings.toml --only spec
	$(PYTHON) -m misfit.crossings --record build/signoff/crossings doc/crossings.md

# ---- Datasheet curves and tables, outside CI --------------------------------------
# The response of the whole filter on transistors at tt against the model and the
# ideal: one model bench run gives the model's parameters, then nine tone runs.
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

response: build
	signoff sim signoff/misfit.toml model --corner tt --out build/response/model
	$(PYTHON) -m misfit.model sweep --run build/response/model/spec/model/tt \
	  --name "the model bench run at tt on commit $(COMMIT) and its tone runs" --out build/response/tones --table doc/response.csv
	$(PYTHON) -m misfit.figures response doc/response.csv doc/response.png \
	  --title "tt, extracted op-amps: model bench and tone runs on commit $(COMMIT)"

# The electrical characteristics and the offset plot from the last whole sign-off
# run in SIGNOFF_BUILD. RUN names that run, for example RUN="the CI run on 1a2b3c4".
SIGNOFF_BUILD ?= build/signoff

datasheet:
	test -n "$(RUN)" || { echo "give RUN, the words that name the sign-off run"; exit 1; }
	$(PYTHON) -m misfit.datasheet --run "$(RUN)" --build $(SIGNOFF_BUILD)
	$(PYTHON) -m misfit.figures offset $(SIGNOFF_BUILD)/misfit/spec/values.csv doc/offset.png \
	  --title "cal bench, 8 mismatch samples a corner, extracted op-amps: $(RUN)"

clean:
	rm -rf build
