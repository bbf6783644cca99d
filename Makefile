# closematch_lna
PYTHON ?= python3
CONFIG := signoff/closematch_lna.toml
CORNER ?= typical

.PHONY: all tables typ plots explore trim compression-long review draw core pictures model spread datasheet test signoff check clean ctrl top
.DELETE_ON_ERROR:

all: tables typ

# CORNERS
# CORNER takes a corner of the configuration, or a process alone (tt, ss, ff), which runs that
# process's corner at the trim condition of 27 C and 1.2 V.
CORNER_typical := typical
CORNER_slow_hot := slow_hot
CORNER_fast_cold := fast_cold
CORNER_slow_cold := slow_cold
CORNER_tt := typical
CORNER_ss := slow_hot
CORNER_ff := fast_cold
CORNERS := typical slow_hot fast_cold slow_cold tt ss ff
TRIM_CONDITION := --at temp=27 --at vdd=1.2
SIM_CORNER = $(strip --corner $(CORNER_$(CORNER)) $(if $(filter tt ss ff,$(CORNER)),$(TRIM_CONDITION)))

# A wrong name must stop make before anything is drawn or a run's folder is emptied.
ifneq ($(filter trim model,$(MAKECMDGOALS)),)
ifeq ($(CORNER_$(CORNER)),)
$(error CORNER=$(CORNER) is none of $(CORNERS))
endif
endif

tables:
	$(PYTHON) -m closematch.tables --out build/tables --jobs 2

# signoff sim exits non-zero on a missed row, so the second run must not wait on the first.
typ: core
	-signoff sim $(CONFIG) sparam --corner typical
	-signoff sim $(CONFIG) noise --corner typical

# doc/typical.png is generated from the two runs of make typ, on the extracted core
plots: typ
	$(PYTHON) -m closematch.plots build/signoff/closematch_lna.sim.sparam/spec/sparam/typical/sparam.s2p \
	  build/signoff/closematch_lna.sim.noise/spec/noise/typical/noise.txt --out doc/typical.png \
	  --title "typical, stage 1, cap bank and bias extracted"

# Sizing map of the whole chain with ideal bias: the plan's point without and with the
# bottom plates and with the bias held within the rails, then three random maps.
explore:
	$(PYTHON) -m closematch.explore --set plates=0 --set rails=0 --out build/explore/ideal
	$(PYTHON) -m closematch.explore --set plates=0 --out build/explore/rails
	$(PYTHON) -m closematch.explore --set rails=0 --out build/explore/plates
	$(PYTHON) -m closematch.explore --out build/explore/both
	$(PYTHON) -m closematch.explore --plan random --ranges large --seed 1 --count 120 --jobs 3
	$(PYTHON) -m closematch.explore --plan random --ranges small --seed 2 --count 80 --jobs 3
	$(PYTHON) -m closematch.explore --plan random --ranges cascode --seed 3 --count 100 --jobs 3
	$(PYTHON) -m closematch.explore --summary build/explore/large_1 build/explore/small_2 build/explore/cascode_3

# The trim sets 27 C and 1.2 V itself, and the run is held there too, so that signoff names
# the condition that was trimmed rather than the corner's own.
trim: core
	signoff sim $(CONFIG) trim --corner $(CORNER_$(CORNER)) $(TRIM_CONDITION) --samples 0

# The compression measurement with each tone power held for 3 us, so that the self-bias loops
# settle fully. No CI row: about an hour of CPU.
compression-long: core
	signoff sim $(CONFIG) compression_long --corner typical --out build/compression_long \
	  --at tone_levels=5 --at tone_hold=3u --at tone_p2=-30 --at tone_p3=-26 --at tone_p4=-24 --at tone_p5=-22

# Design-review runs that are no CI row, listed in closematch/review.py
review: core
	$(PYTHON) -m closematch.review run --jobs 2

# PCells are drawn by $(PYTHON_EXE), a Python with KLayout's module. Each block is then
# extracted by signoff and its fingers merged for the models configuration. The layout faults
# rebuild with draw alone, since the extraction refuses a layout that does not match.
DRAWN := lna_capbank lna_stage1 lna_bias

draw: $(DRAWN:%=build/gds/%.gds)

core: $(DRAWN:%=build/extracted/%.merged.spice)

build/gds/%.gds: layout/core.py layout/pcell.py
	$(PYTHON) layout/core.py $*

build/extracted/%.merged.spice: build/gds/%.gds circuits/%.spice signoff/%.toml layout/fingers.py
	signoff extract -j 1 signoff/$*.toml $*
	$(PYTHON) layout/fingers.py build/extracted/$*.spice $@

pictures: core
	$(PYTHON_EXE) layout/picture.py build/gds/lna_capbank.gds doc/lna_capbank.png
	$(PYTHON_EXE) layout/picture.py build/gds/lna_stage1.gds doc/lna_stage1.png
	$(PYTHON_EXE) layout/picture.py build/gds/lna_bias.gds doc/lna_bias.png

ctrl:
	$(PYTHON) -m closematch.flow synth --out build/lna_ctrl

# The synthesised lna_ctrl as a subcircuit of the kit's cell SPICE, for the macro top
top: ctrl
	$(PYTHON) -m closematch.netlist build/lna_ctrl/lna_ctrl.v --out build/lna_ctrl/lna_ctrl.spice

# The two-port model against the whole amplifier at one corner. Its record is
# build/model/CORNER/spec/model/RUN/model.json, where RUN is the corner and any condition set.
model: core
	signoff sim $(CONFIG) model -j 1 $(SIM_CORNER) --out build/model/$(CORNER)

# The model's spread of NF and S11 at 7 GHz over 20 trimmed mismatch samples at typical, with
# the whole amplifier run on the same seeds, into a committed record. No CI row, about 9 minutes
# of CPU on two jobs.
SPREAD_SAMPLES := 20

spread: core
	signoff sim $(CONFIG) model -j 2 --corner typical --samples $(SPREAD_SAMPLES) --out build/spread
	$(PYTHON) -m closematch.model spread build/spread --samples $(SPREAD_SAMPLES) \
	  --record doc/records/model_spread.json \
	  --command "signoff sim $(CONFIG) model -j 2 --corner typical --samples $(SPREAD_SAMPLES)"

datasheet:
	$(PYTHON) -m closematch.datasheet $(if $(DRAFT),--draft)

test:
	$(PYTHON) -m pytest -q tests

signoff: core top
	@echo "Pending (signoff/pending):"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
