# closematch_lna
PYTHON ?= python3
CONFIG := signoff/closematch_lna.toml
CORNER ?= typical

.PHONY: all tables typ trim core model datasheet test signoff check clean

all: tables typ

tables:
	$(PYTHON) -m closematch.tables --out build/tables --jobs 2

typ:
	signoff sim $(CONFIG) sparam --corner typical
	signoff sim $(CONFIG) noise --corner typical

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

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
