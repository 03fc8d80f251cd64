# ciel-probe build and checks

PYTHON ?= python3
CONFIG := signoff/ciel_probe.toml
BUILD := build

RTL := rtl/sar_logic.sv
CALIB_TOP := benches/calib_top.sv

.PHONY: all netlists rtl test signoff check demo sampler-corners clean

all: netlists rtl

netlists:
	$(PYTHON) scripts/gen_adc_core.py --check

rtl: $(BUILD)/calib_top.vvp $(BUILD)/sar_logic.vvp

$(BUILD)/calib_top.vvp: $(RTL) $(CALIB_TOP) | $(BUILD)
	iverilog -g2012 -o $@ $(RTL) $(CALIB_TOP)

$(BUILD)/sar_logic.vvp: $(RTL) tests/rtl/tb_sar_logic.sv | $(BUILD)
	iverilog -g2012 -o $@ $(RTL) tests/rtl/tb_sar_logic.sv

$(BUILD):
	mkdir -p $@

# unit tests of the measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the README's test command
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# a few DC inputs at typical, on transistors, with the codes printed
demo: all
	signoff sim $(CONFIG) calib --corner tt --samples 0
	@grep -h -e "^# input" -e "^trim_" -e "^offset" $(BUILD)/signoff/ciel_probe.sim.calib/spec/calib/tt/command.log

# the sampler's Ron C and reset error at the three corners, outside CI
sampler-corners: all
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) sampler --corner $$corner || exit 1; done

clean:
	rm -rf $(BUILD)
