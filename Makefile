# closematch_lna
PYTHON ?= python3
CONFIG := signoff/closematch_lna.toml
CORNER ?= typical

.PHONY: all tables typ plots trim review core model datasheet test signoff check clean

all: tables typ

tables:
	$(PYTHON) -m closematch.tables --out build/tables --jobs 2

typ:
	signoff sim $(CONFIG) sparam --corner typical
	signoff sim $(CONFIG) noise --corner typical

# doc/typical.png is generated from the two runs of make typ
plots: typ
	$(PYTHON) -m closematch.plots build/signoff/closematch_lna.sim.sparam/spec/sparam/typical/sparam.s2p \
	  build/signoff/closematch_lna.sim.noise/spec/noise/typical/noise.txt --out doc/typical.png

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# Design-review runs that are no CI row: ten samples at typical and slow_cold, the
# ff, 85 C, 1.32 V crossing on two samples, and start-up behind a 100 pF port block.
review:
	signoff sim $(CONFIG) op --corner typical --samples 10 --out build/review/op_typical
	signoff sim $(CONFIG) op --corner slow_cold --samples 10 --out build/review/op_slow_cold
	signoff sim $(CONFIG) op --corner fast_cold --at temp=85 --samples 2 --out build/review/op_ff_hot
	signoff sim $(CONFIG) startup --corner slow_hot --at cblock=100p --out build/review/startup_100p

core:
	@echo "make core: the drawn core is not built yet (listed in signoff/pending)" >&2
	@exit 1

model:
	@echo "make model: the two-port model is not built yet (listed in signoff/pending)" >&2
	@exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (listed in signoff/pending)" >&2
	@exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending (signoff/pending):"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
