# Cupel: benches, tables, logic and sign-off

CORNERS := typical slow_hot slow_cold fast_cold
CORNER ?= typical
CONFIG := signoff/cupel.toml
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

.PHONY: all rtl codetable tables states drive testmode function core-gds model test logic check corner

all: rtl

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac

# logic for the co-simulated benches
rtl: build/rtl/cupel_ctrl_cosim.vvp

build/rtl/cupel_ctrl_cosim.vvp: rtl/cupel_ctrl.sv rtl/cupel_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cupel_ctrl_cosim.sv rtl/cupel_ctrl.sv

# the AC benches read this copy of the RTL's code table
codetable:
	$(PYTHON) -m cupel.codetable

tables:
	$(PYTHON) -m cupel.tables ft gmid

states: corner all
	$(SIM) states --corner $(CORNER)
	$(SIM) noise --corner $(CORNER)

drive: corner all
	$(SIM) drive --corner $(CORNER)

testmode: corner all
	$(SIM) testmode --corner $(CORNER)

function: corner all
	$(SIM) function --corner $(CORNER)

core-gds:
	@echo "core-gds: the vector-modulator core is not drawn yet (see signoff/pending)" >&2; exit 1

model:
	@echo "model: the Verilog-A model is not written yet (see signoff/pending)" >&2; exit 1

test: all
	$(PYTHON) -m cupel.codetable --check
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

check: test
	@echo "== signoff/pending"; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
