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

.PHONY: all rtl codetable tables states drive testmode testmode-warming selft selft-cells function codemap crossed core-gds core-netlist core-gain model model-drive model-testmode flow datasheet test logic check corner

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
	  $(PYTHON) -m cupel.noise --corner $$corner $(RUNS)/states/spec/noise/$$corner || exit 1; \
	done

drive: corner all
	$(SIM) drive --corner $(CORNER_LIST) --out $(RUNS)/drive
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: gain and phase shift against input power at 94 GHz"; \
	  grep -h '^# pin' $(RUNS)/drive/spec/drive/$$corner/post.log | sed 's/^# //' || exit 1; \
	done

# four states on transistors through the sequencer, and all 16 on the model
testmode: corner all
	$(SIM) testmode --corner $(CORNER_LIST)
	$(SIM) model --corner $(CORNER_LIST) --out $(RUNS)/testmode-model
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: test mode of the model, 16 states, recovered against AC phases"; \
	  grep -h '^testmode_rms_deg' $(RUNS)/testmode-model/spec/model/$$corner/command.log || exit 1; \
	done

function: corner all
	$(SIM) function --corner $(CORNER)

# the transient benches with the kit's own self-heating on every HBT, nominal
selft: corner all selft-cells
	signoff sim tables/selft.toml function testmode drive --corner $(CORNER_LIST) --samples 0 --out $(RUNS)/selft

# test mode started cold with the kit's own self-heating on every HBT, nominal
testmode-warming: corner all selft-cells
	TESTMODE_WARM_UP_NS=20 signoff sim tables/selft.toml testmode --corner $(CORNER_LIST) --samples 0 --out $(RUNS)/testmode_warming

# copies of the cells and the extracted core with selft=1 on every HBT; ngspice
# shares selft between instances, so it is all or none
SELFT_CELLS := $(patsubst cells/%,build/selft/cells/%,$(wildcard cells/*.sp))
selft-cells: $(SELFT_CELLS) build/selft/vmcore_sim.spice

build/selft/cells/%.sp: cells/%.sp
	mkdir -p $(@D)
	sed -E 's/\bselft=0\b/selft=1/g' $< > $@

build/selft/vmcore_sim.spice: build/extracted/vmcore_sim.spice
	mkdir -p $(@D)
	sed -E 's/\bselft=0\b/selft=1/g' $< > $@

# the whole circuit at all 224 signed code pairs, and the code table chosen from them (not run in CI)
codemap: corner all
	signoff sim tables/codemap.toml codemap --corner $(CORNER_LIST) --samples 0 --out $(RUNS)/codemap

# each block's shortest bench at the crossings the locked corners leave out
crossed: all
	signoff sim corners/crossed.toml lna stability iqgen gtable levelshift detector dc states --out $(RUNS)/crossed $(if $(JOBS),-j $(JOBS))

core-gds: build/gds/vmcore.gds

# the extracted core with its parallel DAC and bias units merged, which every
# simulation of the drawn core reads
core-netlist: build/extracted/vmcore_sim.spice

# with the output and base buses' estimated R and L in series, from the drawing's record
build/extracted/vmcore_sim.spice: build/gds/vmcore.gds cells/vmcore.sp cells/vmdac.sp layout/reduce.py
	signoff extract -D core_netlist= signoff/vmcore.toml vmcore
	$(PYTHON) layout/reduce.py --hbt selft=0 --buses build/gds/vmcore.buses.json build/extracted/vmcore.spice $@

# The kit's PCell library writes a module of a fixed name into the temporary folder
# and deletes it, so two drawings at once (signoff builds its faults in parallel)
# collide: each build gets a temporary folder of its own.
build/gds/vmcore.gds: layout/vmcore.py
	mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp PYTHONPYCACHEPREFIX=build/pycache $${PYTHON_EXE:-$(PYTHON)} layout/vmcore.py --out build/gds/vmcore.gds

# mean gain of the whole circuit at 94 GHz with the schematic core and with the drawn one, nominal
core-gain: corner all
	@for corner in $(RUN_CORNERS); do \
	  $(SIM) states --corner $$corner --samples 0 --schematic --out $(RUNS)/core-gain/schematic || exit 1; \
	  $(SIM) states --corner $$corner --samples 0 --out $(RUNS)/core-gain/drawn || exit 1; \
	  echo "== $$corner: mean gain at 94 GHz, schematic and drawn core"; \
	  $(PYTHON) -m cupel.core_gain $(RUNS)/core-gain/schematic/spec/states/$$corner $(RUNS)/core-gain/drawn/spec/states/$$corner || exit 1; \
	done

# the Verilog-A model fitted at each corner, against the transistors at 94 GHz
model: corner all
	$(SIM) model --corner $(CORNER_LIST) --out $(RUNS)/model
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: Verilog-A model against transistors"; \
	  cat $(RUNS)/model/spec/model/$$corner/command.log || exit 1; \
	done

# the model's 16 states against input power at 94 GHz, a record for the datasheet
model-drive: corner all
	$(SIM) model --corner $(CORNER_LIST) --out $(RUNS)/model-drive
	@for corner in $(RUN_CORNERS); do \
	  echo "== $$corner: Verilog-A model, 16 states against input power at 94 GHz"; \
	  $(PYTHON) -m cupel.model_drive $(RUNS)/model-drive/spec/model/$$corner || exit 1; \
	done

# the model's 16-state test mode at every corner, a record for the datasheet
model-testmode: all
	$(SIM) model --corner $(subst $(eval) ,$(comma),$(CORNERS)) --out $(RUNS)/model-testmode
	@for corner in $(CORNERS); do \
	  printf '%s: ' $$corner; \
	  grep -h '^testmode_rms_deg' $(RUNS)/model-testmode/spec/model/$$corner/command.log || exit 1; \
	done

# cupel_ctrl through the kit's OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# datasheet tables and plots from a finished sign-off run (make check)
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff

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
