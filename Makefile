# Cupel: benches, tables, logic and sign-off

CORNERS := typical slow_hot slow_cold fast_cold
CORNER ?= typical
CONFIG := signoff/cupel.toml
PYTHON ?= python3
SIM = signoff sim $(CONFIG)
RUNS := build/make

# slow and fast name the specification's process corners; the rest are the locked corners
comma := ,
RUN_CORNERS = $(or $(if $(filter slow,$(CORNER)),slow_hot slow_cold),$(if $(filter fast,$(CORNER)),fast_cold),$(CORNER))
CORNER_LIST = $(subst $(eval) ,$(comma),$(strip $(RUN_CORNERS)))

.PHONY: all rtl codetable tables states drive testmode function crossed core-gds core-netlist model test logic check corner

all: rtl core-netlist

corner:
	@case " $(CORNERS) slow fast " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS), and slow or fast for both of a kind" >&2; exit 2;; esac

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

# nominal runs only; the mismatch samples are CI's
states: corner all
	$(SIM) states noise --corner $(CORNER_LIST) --samples 0 --out $(RUNS)/states
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: 16 states at 94 GHz, errors over 90 to 100 GHz"; \
	  $(PYTHON) -m cupel.states $(RUNS)/states/spec/states/$$corner || exit 1; \
	  $(PYTHON) -m cupel.noise $(RUNS)/states/spec/noise/$$corner || exit 1; \
	done

drive: corner all
	$(SIM) drive --corner $(CORNER_LIST) --out $(RUNS)/drive
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: gain and phase shift against input power at 94 GHz"; \
	  grep -h '^# pin' $(RUNS)/drive/spec/drive/$$corner/run.log | sed 's/^# //' || exit 1; \
	done

testmode: corner all
	$(SIM) testmode --corner $(CORNER)

function: corner all
	$(SIM) function --corner $(CORNER)

# each block's shortest bench at the crossings the locked corners leave out
crossed: all
	signoff sim corners/crossed.toml lna stability iqgen gtable levelshift detector dc states --out $(RUNS)/crossed $(if $(JOBS),-j $(JOBS))

core-gds: build/gds/vmcore.gds

# the extracted core with its parallel DAC and bias units merged, which every
# simulation of the drawn core reads
core-netlist: build/extracted/vmcore_sim.spice

build/extracted/vmcore_sim.spice: build/gds/vmcore.gds cells/vmcore.sp cells/vmdac.sp layout/reduce.py
	signoff extract -D core_netlist= signoff/vmcore.toml vmcore
	$(PYTHON) layout/reduce.py --hbt selft=0 build/extracted/vmcore.spice $@

build/gds/vmcore.gds: layout/vmcore.py
	mkdir -p build/gds
	PYTHONPYCACHEPREFIX=build/pycache $${PYTHON_EXE:-$(PYTHON)} layout/vmcore.py --out build/gds/vmcore.gds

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
