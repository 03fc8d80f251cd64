# ciel-probe build and checks

PYTHON ?= python3
CONFIG := signoff/ciel_probe.toml
BUILD := build

RTL := rtl/clock_gate.sv rtl/sar_logic.sv
CALIB_TOP := benches/calib_top.sv
TESTER := benches/tester.sv

.PHONY: all netlists rtl layout test signoff check demo sampler-corners crossings overrange logic-cases flow clean

all: netlists rtl layout

netlists:
	$(PYTHON) scripts/gen_adc_core.py --check

rtl: $(BUILD)/calib_top.vvp $(BUILD)/sar_logic.vvp $(BUILD)/logic_top.vvp $(BUILD)/logic_reset.vvp

$(BUILD)/calib_top.vvp: $(TESTER) $(RTL) $(CALIB_TOP) | $(BUILD)
	iverilog -g2012 -o $@ $(TESTER) $(RTL) $(CALIB_TOP)

$(BUILD)/sar_logic.vvp: $(TESTER) $(RTL) tests/rtl/tb_sar_logic.sv | $(BUILD)
	iverilog -g2012 -o $@ $(TESTER) $(RTL) tests/rtl/tb_sar_logic.sv

$(BUILD)/logic_top.vvp: $(TESTER) $(RTL) model/ciel_probe_model.sv benches/logic_top.sv | $(BUILD)
	iverilog -g2012 -o $@ $(TESTER) $(RTL) model/ciel_probe_model.sv benches/logic_top.sv

$(BUILD)/logic_reset.vvp: $(RTL) benches/logic_reset.sv | $(BUILD)
	iverilog -g2012 -o $@ $(RTL) benches/logic_reset.sv

$(BUILD):
	mkdir -p $@

# drawn blocks, written by Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := cdac comparator

layout: $(foreach cell,$(LAYOUTS),$(BUILD)/layout/$(cell).gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(BUILD)/layout/$*.log 2>&1 || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	test -s $@

# unit tests of the measurement code and the logic
test: all
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own configurations run beside the converter's, on one core each
signoff: all
	signoff run signoff/cdac.toml -j 1 > $(BUILD)/signoff.cdac.log 2>&1 & cdac=$$!; \
	signoff run signoff/comparator.toml -j 1 > $(BUILD)/signoff.comparator.log 2>&1 & comparator=$$!; \
	signoff run $(CONFIG) -j 8; main=$$?; \
	wait $$cdac; cdac_status=$$?; wait $$comparator; comparator_status=$$?; \
	cat $(BUILD)/signoff.cdac.log $(BUILD)/signoff.comparator.log; \
	test $$main -eq 0 && test $$cdac_status -eq 0 && test $$comparator_status -eq 0

# the README's test command
check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# a few DC inputs at typical, on transistors, with the codes printed
demo: all
	signoff sim $(CONFIG) calib --corner tt --samples 0
	@grep -h -e "^# input" -e "^trim_" -e "^offset" $(BUILD)/signoff/ciel_probe.sim.calib/spec/calib/tt/command.log

# sar_logic through the stock OpenROAD flow by hand, into build/flow
flow:
	$(PYTHON) benches/flow.py

# parameter files of the logic bench's cases
logic-cases:
	$(PYTHON) tests/cases/make_logic_params.py

# the sampler's Ron C and reset error at the three corners, outside CI
sampler-corners: all
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) sampler --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md), then calib
# at the crossing that CROSSING_CALIB names
CROSSINGS := ss_hot_low ff_hot_low ff_cold_low sf_cold_low fs_cold_low sf_hot_high fs_hot_high \
	ss_cold_rclow ff_hot_rchigh
CROSSING_BENCHES := sampler sampler_wells comp cdac_weights
CROSSING_CALIB ?= ss_cold_rclow
JOBS ?= 4

crossings: all
	mkdir -p $(BUILD)/crossings
	printf '%s\n' $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(c):$(b))) | \
	  xargs -P $(JOBS) -I{} sh -c 'c=$${1%%:*}; b=$${1##*:}; \
	    signoff sim crossings/crossings.toml $$b --corner $$c --out $(BUILD)/crossings/$$c.$$b \
	    > $(BUILD)/crossings/$$c.$$b.log 2>&1 || echo "failed: $$c $$b"' _ {}
	signoff sim crossings/crossings.toml calib --corner $(CROSSING_CALIB) --out $(BUILD)/crossings/calib \
	  > $(BUILD)/crossings/calib.log 2>&1 || echo "failed: calib $(CROSSING_CALIB)"
	$(PYTHON) scripts/crossings_table.py $(BUILD)/crossings

# the converter through inputs outside its range, and the trims loaded after reset, outside CI
# (doc/notes_overrange.md): calib at each corner for its trims, then two transients side by side.
# signoff sim exits non-zero when a row stated at tt alone (analog_current) reads over its limit at
# another corner, so calib's exit status is not used; overrange_run.py stops when calib left no figures.
OVERRANGE_CORNERS ?= ss_cold tt ff_hot

overrange: all
	mkdir -p $(BUILD)/overrange
	status=0; for corner in $(OVERRANGE_CORNERS); do \
	  signoff sim $(CONFIG) calib --corner $$corner --samples 0 --out $(BUILD)/overrange/$$corner/calib \
	    > $(BUILD)/overrange/$$corner.calib.log 2>&1 || echo "calib $$corner: signoff sim exited non-zero, see $$corner.calib.log"; \
	  $(PYTHON) benches/overrange_run.py --calib $(BUILD)/overrange/$$corner/calib --corner $$corner \
	    --out $(BUILD)/overrange/$$corner > $(BUILD)/overrange/$$corner.log 2>&1 || status=1; \
	  cat $(BUILD)/overrange/$$corner.log; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
