RECORDS := benches/records.toml
RECORD_BUILD := $(or $(BUILD),build)/records
CROSSINGS := ff_hot_low ss_cold_rc_low ff_hot_rc_high ss_hot_low
CROSSING_BENCHES := boot_track cdac_check trimsw_track dacdrv_settle preamp_gain latch_resolve \
	bias_current settle

.PHONY: crossings converter-mismatch converter-saturation converter-duty power-up power-up-early \
	model-temperature converter-sine converter-fast-cold

# shortest bench of each block at the crossings; failures are listed, not fatal
crossings: netlists layout
	@mkdir -p $(RECORD_BUILD)
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim $(RECORDS) $$bench --corner $$corner --out $(RECORD_BUILD)/$$bench.$$corner \
			> $(RECORD_BUILD)/$$bench.$$corner.log 2>&1 || echo "failed: $$bench at $$corner"; \
		head -n 1 $(RECORD_BUILD)/$$bench.$$corner.log; \
	done; done

converter-mismatch: netlists rtl layout
	CUPCAL_CODES=0,100,1023 signoff sim $(RECORDS) converter --corner tt --samples 3 \
		--out $(RECORD_BUILD)/converter_mismatch

converter-saturation: netlists rtl layout
	CUPCAL_CODES=256,767 signoff sim signoff/cupcal.toml converter --corner ss_cold \
		--out $(RECORD_BUILD)/converter_saturation

converter-duty: netlists rtl layout
	CUPCAL_DUTY=0.55 signoff sim signoff/cupcal.toml converter --corner ss_cold \
		--out $(RECORD_BUILD)/converter_duty

# vdd ramps over 20 us and vref follows through its source; the words must
# match the run from dc within one step
power-up: netlists rtl layout
	CUPCAL_RAMP_US=20 CUPCAL_RELEASE_V=1.71 signoff sim signoff/cupcal.toml converter --corner tt \
		--out $(RECORD_BUILD)/power_up

# rst_n released at 1.5 V, outside the datasheet's conditions, kept as a known miss
power-up-early: netlists rtl layout
	CUPCAL_RAMP_US=20 CUPCAL_RELEASE_V=1.5 signoff sim signoff/cupcal.toml converter --corner tt \
		--out $(RECORD_BUILD)/power_up_early

# the model from -20 to 85 C with the trim words of a calibration at 27 C
model-temperature: netlists rtl layout
	@for corner in tt_cold tt tt_hot; do \
		signoff sim $(RECORDS) temperature --corner $$corner --out $(RECORD_BUILD)/temperature.$$corner \
			|| exit 1; done

# a full-scale 99.9 kHz sine over 64 conversions on transistors at tt, code by code against the model
converter-sine: netlists rtl layout
	CUPCAL_SINE_COUNT=64 signoff sim signoff/cupcal.toml converter --corner tt \
		--out $(RECORD_BUILD)/converter_sine

# the device rule at the fast, cold crossing, once with each integration method;
# --samples 0 keeps the mismatch row of the same bench from running three more decks
converter-fast-cold: netlists rtl layout
	@for method in trap gear; do \
		CUPCAL_METHOD=$$method signoff sim $(RECORDS) converter --corner ff_cold --samples 0 \
			--out $(RECORD_BUILD)/converter_ff_cold_$$method || echo "signoff sim exited $$? with $$method"; done
