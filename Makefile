PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := boot cdac trimsw dacdrv preamp latch bias
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
CONFIGS := signoff/cupcal.toml
CORNER ?= tt
RTL := rtl/cupcal_ctrl.sv

export PDK_ROOT

.PHONY: all netlists rtl run test test-python signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs a writable user folder, also under an empty HOME
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/cupcal_ctrl.vvp $(BUILD)/rtl/cupcal_ctrl.json

$(BUILD)/rtl/cupcal_ctrl.vvp: $(RTL) benches/cosim/ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/cupcal_ctrl.json: $(RTL)
	@mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top cupcal_ctrl; check -assert; write_json $@" > $(BUILD)/rtl/yosys.log

run: netlists rtl
	signoff sim $(CONFIGS) converter --corner $(CORNER)

sim-%: netlists rtl
	signoff sim $(CONFIGS) $* --corner $(CORNER)

test-python:
	python3 -m pytest -q tests

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists rtl test-python test-ctrl test-ctrl-checks signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

include mk/ctrl.mk

# block benches of the design review, outside CI
BLOCK_BENCHES := core_ramp preamp_gain preamp_recovery comparator_conversion comparator_offset \
	latch_resolve bias_current preamp_reset trimsw_track dacdrv_settle boot_track cdac_check

.PHONY: blocks core-ramp preamp-noise

blocks: netlists preamp-noise
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold; do \
		signoff sim $(CONFIGS) $$bench --corner $$corner || exit 1; done; done

core-ramp: netlists
	for corner in tt ss_cold; do signoff sim $(CONFIGS) core_ramp --corner $$corner; done

preamp-noise: netlists
	for corner in tt ff_hot; do signoff sim $(CONFIGS) preamp_noise --corner $$corner; done
