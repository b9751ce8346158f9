# ------------------------------------------------------------------------------
# Makefile                 purecouple benches, tests and builds
# ------------------------------------------------------------------------------
CONFIG  := signoff/purecouple.toml
CHAIN   := signoff/purecouple_chain.toml
CORE    := signoff/pc_core.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
GDS     := build/gds/pc_core.gds
EXTRACTED := build/extracted/pc_core.reduced.spice
CORE_SCHEMATIC := blocks/pc_core.spice blocks/pc_gain.spice blocks/pc_servo.spice
RUN     ?= the work tree
MODE    ?= normal
VVP     := build/logic/pc_pulse.vvp
CHAIN_VVP := build/logic/pc_pulse_chain.vvp
CHAIN_STRETCH := 12500
SOURCES := logic/pc_pulse.sv logic/pc_pulse_cosim.sv

ifeq ($(MODE),normal)
  WHOLE := whole
  CHAIN_WHOLE := chain_whole
else ifeq ($(MODE),test)
  WHOLE := whole_test
  CHAIN_WHOLE := chain_whole_test
else
  $(error MODE must be normal or test, not '$(MODE)')
endif

.PHONY: typ corners mc tester test logic flow gmid signoff gds extracted core plot crossings supply-stop model \
        chain chain-tester chain-tester-corners chain-tester-mc \
        model-gain model-spread model-settling model-range model-chain datasheet clean

# ---- whole circuit -------------------------------------------------------------
typ: logic extracted
	$(SIM) $(WHOLE) --corner tt

tester: logic extracted
	$(SIM) tester --corner tt

corners: logic extracted
	for corner in tt slow fast; do \
	    for bench in ac loop noise divider swing startup; do \
	        $(SIM) $$bench --corner $$corner || exit 1; \
	    done; \
	done

mc: logic extracted
	$(SIM) psrr --corner tt --samples 10
	$(SIM) divider --corner tt --samples 10
	$(SIM) tester --corner tt --samples 10

signoff: logic extracted
	signoff run $(CONFIG)
	signoff run $(CORE)

# ---- the chained stage ---------------------------------------------------------
# CI runs the chain's tester at tt. Its corners and mismatch samples, and the
# whole chain in each mode, are run here and recorded in the README.

chain: logic extracted
	signoff sim tools/chain_whole.toml $(CHAIN_WHOLE) --corner tt

chain-tester: logic extracted
	signoff sim $(CHAIN) chain_tester --corner tt

chain-tester-corners: logic extracted
	signoff sim -j 2 $(CHAIN) chain_tester --corner slow,fast --samples 0 --out build/signoff/chain_tester_corners

chain-tester-mc: logic extracted
	signoff sim -j 4 tools/chain_tester_mc.toml chain_tester --corner tt --out build/signoff/chain_tester_mc

# ---- drawn core ----------------------------------------------------------------
gds: $(GDS)

$(GDS): layout/pc_core.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make: no Python for the layout" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/pc_core.py

# Magic's netlist holds every finger as a device. Parallel fingers are merged
# into one device each, which halves the time of a whole-circuit run.
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(CORE_SCHEMATIC) tools/reduce_netlist.py
	signoff extract -D extracted= $(CORE) pc_core
	$(PYTHON) tools/reduce_netlist.py build/extracted/pc_core.spice $@

core: extracted
	signoff run $(CORE)

plot: gds
	$(KLAYOUT_PYTHON) layout/plot.py $(GDS) doc/pc_core_layout.png

# ---- the 1 ohm stop, outside CI ------------------------------------------------
# Every sample reaches 300 us with the bidi bridge (Design failures, section 3).
supply-stop: logic extracted
	signoff sim tools/supply_stop.toml supply_stop --corner tt --samples 4

# ---- datasheet curves, outside CI -----------------------------------------------
datasheet: logic extracted
	signoff sim $(CONFIG) ac --out build/signoff/datasheet_ac
	signoff sim $(CONFIG) tester --corner tt --samples 0 --out build/signoff/datasheet_tester
	signoff sim tools/datasheet.toml burst --out build/signoff/datasheet_burst
	signoff sim $(CHAIN) chain_ac --out build/signoff/datasheet_chain_ac
	signoff sim $(CHAIN) chain_tester --corner tt --samples 0 --out build/signoff/datasheet_chain_tester
	$(PYTHON) tools/datasheet.py --ac build/signoff/datasheet_ac --tester build/signoff/datasheet_tester \
	    --chain-ac build/signoff/datasheet_chain_ac --chain-tester build/signoff/datasheet_chain_tester

# ---- crossings of the ranges, outside CI ---------------------------------------
crossings: logic extracted
	$(PYTHON) tools/crossings.py --run-name "$(RUN)"

# ---- logic ---------------------------------------------------------------------
# purecouple keeps the RTL's reset stretch of 7,500 clocks, the chain's is longer.
logic: $(VVP) $(CHAIN_VVP)

$(VVP): $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pc_pulse_cosim $(SOURCES)

$(CHAIN_VVP): $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pc_pulse_cosim -P pc_pulse_cosim.STRETCH=$(CHAIN_STRETCH) $(SOURCES)

# ---- stock OpenROAD flow of the logic ------------------------------------------
flow:
	bash flow/run.sh

# ---- tests and tables ----------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

gmid:
	$(PYTHON) tools/gmid.py build

# ---- model ---------------------------------------------------------------------
model: logic extracted
	$(SIM) -j 2 model

# ---- model records, outside CI -------------------------------------------------
# Each reruns the model bench and prints its table from the runs' parameters.json.
model-gain: logic extracted
	signoff sim -j 2 $(CONFIG) model --out build/model-corners
	$(PYTHON) model/records.py gain build/model-corners

model-settling: logic extracted
	signoff sim -j 2 $(CONFIG) model --corner tt --out build/model-settling
	$(PYTHON) model/records.py settling build/model-settling --corner tt

model-spread: logic extracted
	signoff sim -j 2 model/records.toml model --corner tt --samples 10 --out build/model-mc
	$(PYTHON) model/records.py spread build/model-mc

# The range row's corners, slow and fast at 0 C, against the range bench.
model-range: logic extracted
	for corner in slow fast; do \
	    signoff sim -j 2 $(CONFIG) model --corner $$corner --at temp=0 --at cload=2p --samples 10 \
	        --out build/model-range-$$corner || exit 1; \
	    $(PYTHON) model/records.py spread build/model-range-$$corner || exit 1; \
	done

# The chain's model at the three corners, with both stages and the chain.
model-chain: extracted
	signoff sim -j 2 $(CHAIN) chain_model --out build/model-chain
	$(PYTHON) model/records.py chain build/model-chain

clean:
	rm -rf build
