PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := boot cdac trimsw dacdrv preamp latch bias halfdrv
BUILD := build
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
CONFIGS := signoff/cupcal.toml signoff/cdac.toml
CORNER ?= tt
RTL := rtl/cupcal_ctrl.sv

export PDK_ROOT

.PHONY: all netlists rtl run test test-python signoff clean

all: netlists rtl layout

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

run: netlists rtl layout
	signoff sim signoff/cupcal.toml converter --corner $(CORNER)

sim-%: netlists rtl layout
	signoff sim signoff/cupcal.toml $* --corner $(CORNER)

test-python:
	python3 -m pytest -q tests

signoff: netlists rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists rtl layout test-python test-ctrl test-ctrl-checks signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

include mk/ctrl.mk
include mk/records.mk

# block benches of the design review, outside CI
BLOCK_BENCHES := core_ramp preamp_gain preamp_recovery comparator_conversion comparator_offset \
	latch_resolve bias_current preamp_reset trimsw_track dacdrv_settle boot_track cdac_check halfdrv_step

.PHONY: blocks core-ramp preamp-noise latch-stress

BLOCK_CORNERS := tt ss_cold ff_hot ss_hot

# four runs at a time; failures are listed, not fatal
blocks: netlists layout
	@mkdir -p $(BUILD)/records/blocks
	@for bench in $(BLOCK_BENCHES) preamp_noise; do for corner in $(BLOCK_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -P 4 -n 2 sh -c \
		'signoff sim signoff/cupcal.toml $$0 --corner $$1 --out $(BUILD)/records/blocks/$$0.$$1 \
			> $(BUILD)/records/blocks/$$0.$$1.log 2>&1 || echo "failed: $$0 at $$1"'
	@cd $(BUILD)/records/blocks && head -qn 1 *.log

core-ramp: netlists
	for corner in tt ss_cold; do signoff sim signoff/cupcal.toml core_ramp --corner $$corner; done

preamp-noise: netlists
	for corner in tt ff_hot; do signoff sim signoff/cupcal.toml preamp_noise --corner $$corner; done

# trap and gear in one run, and the fast, cold crossing where edges are fastest
latch-stress: netlists
	for corner in tt ss_cold ff_hot ss_hot; do signoff sim signoff/cupcal.toml latch_stress --corner $$corner; done
	signoff sim $(RECORDS) latch_stress --corner ff_cold

# drawn DAC and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout

# magic exits 0 after a script error, so the GDS is removed first and must reappear
layout:
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/cdac.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl < /dev/null > /dev/null
	@test -s $(BUILD)/layout/cdac.gds || { echo "layout/cdac.tcl wrote no cdac.gds"; exit 1; }

doc/cdac_layout.png: layout scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/cdac.gds $@

# datasheet curves from the last full signoff run (matplotlib)
.PHONY: datasheet-plots

datasheet-plots:
	python3 scripts/plot_datasheet.py --linearity $(BUILD)/signoff/cupcal/spec/linearity/tt_sample_1 \
		--trim $(BUILD)/signoff/cupcal/spec/trim --out doc
