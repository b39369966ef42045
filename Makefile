# meridian-cal build and checks

ROOT      := $(CURDIR)
BUILD     := build
RTL       := rtl/sar.sv rtl/counter.sv rtl/meridian_logic.sv
CONFIG    := signoff/meridian_cal.toml
PYTHON    ?= python3

.PHONY: all logic test signoff calibrate sweep review clean

all: logic

# Verilated logic for d_cosim
logic: $(BUILD)/meridian_logic.so

# vlnggen names the library after the first .v file that it is given, so a
# one-line wrapper pulls in the SystemVerilog sources.
$(BUILD)/meridian_logic.so: $(RTL)
	mkdir -p $(BUILD)/vlnggen
	rm -rf $(BUILD)/vlnggen/*
	printf '`include "%s"\n' $(addprefix $(ROOT)/,$(RTL)) > $(BUILD)/vlnggen/meridian_logic.v
	cd $(BUILD)/vlnggen && ngspice vlnggen -- -sv -Wno-fatal --top-module meridian_logic meridian_logic.v > vlnggen.log 2>&1
	test -s $(BUILD)/vlnggen/meridian_logic.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(BUILD)/vlnggen/meridian_logic.so $@

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off
signoff: logic
	signoff run $(CONFIG)

# One calibration at typical
calibrate: logic
	signoff sim $(CONFIG) calibrate --corner tt --at target_mhz=433.92

clean:
	rm -rf $(BUILD)
