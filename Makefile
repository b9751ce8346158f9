# ------------------------------------------------------------------------------
# Makefile                 purecouple benches, tests and builds
# ------------------------------------------------------------------------------
CONFIG  := signoff/purecouple.toml
SIM     := signoff sim $(CONFIG)
PYTHON  ?= python3
MODE    ?= normal
VVP     := build/logic/pc_pulse.vvp
SOURCES := logic/pc_pulse.sv logic/pc_pulse_cosim.sv

ifeq ($(MODE),normal)
  TEST_LEVEL := 0
else ifeq ($(MODE),test)
  TEST_LEVEL := 1
else
  $(error MODE must be normal or test, not '$(MODE)')
endif

.PHONY: typ corners mc tester test logic gmid signoff core model layout clean

# ---- whole circuit -------------------------------------------------------------
typ: logic
	$(SIM) whole --corner tt --at test_mode=$(TEST_LEVEL)

tester: logic
	$(SIM) tester --corner tt

corners: logic
	for corner in tt slow fast; do \
	    for bench in ac loop noise divider swing startup; do \
	        $(SIM) $$bench --corner $$corner || exit 1; \
	    done; \
	done

mc: logic
	$(SIM) psrr --corner tt --samples 10
	$(SIM) divider --corner tt --samples 10
	$(SIM) tester --corner tt --samples 10

signoff: logic
	signoff run $(CONFIG)

# ---- logic ---------------------------------------------------------------------
logic: $(VVP)

$(VVP): $(SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pc_pulse_cosim $(SOURCES)

# ---- tests and tables ----------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

gmid:
	$(PYTHON) tools/gmid.py build

# ---- parts not built yet -------------------------------------------------------
core model layout:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
