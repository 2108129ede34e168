# lucidrange build and benches

CONFIG := signoff/sar_adc.toml
CORNER ?= typ
PYTHON ?= python3

RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
VVP := build/rtl/sar_ctrl.vvp

.PHONY: all rtl typical corners residue crossings test signoff layout extract sndr datasheet clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $(RTL)

# Benches run while working keep their folders under build/sim, so that a `signoff run` in
# build/signoff stays for the datasheet. signoff sim shows only the figures, so each target
# prints the ramp's per-level lines and the model's figures from the run folder afterwards.
SIM_OUT ?= build/sim
RAMP_LINES := ^ramp (level|conversion)|^(code_error_lsb|power_mw|code_diff|top_diff|memory_pct)
FFT_LINES := ^(memory_pct|noise_total_uv|full_scale_v|sndr_db|sfdr_db|enob|dnl_min_lsb|dnl_max_lsb|inl_max_lsb|missing_codes) =

# ramp at one corner: signoff sim, then its lines, keeping the simulation's exit status
define ramp_at
	status=0; signoff sim $(CONFIG) ramp --corner $(1) --samples 0 --out $(SIM_OUT)/ramp_$(1) || status=$$?; \
	echo "ramp at $(1), transistors and model (from $(SIM_OUT)/ramp_$(1)):"; \
	grep -h -E "$(RAMP_LINES)" $(SIM_OUT)/ramp_$(1)/spec/ramp/$(1)/command.log || status=1; \
	exit $$status
endef

typical: rtl layout
	@$(call ramp_at,typ)

corners: rtl layout
	@$(call ramp_at,slow)
	@$(call ramp_at,fast)

residue: rtl layout
	signoff sim $(CONFIG) residue residue_startup ota_loops ota_reset_loops --corner $(CORNER) --samples 0 -j 3

# each block's shortest bench at the crossings beyond the locked corners, and the converter
# over range at typical; outside CI, results in doc/crossings.md
CROSSINGS := crossings/sar_adc.toml
CROSSING_CORNERS := slow fast_hot_low slow_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := switch_ron switch_stress bit_settling comparator ota_loops ota_reset_loops residue residue_overrange residue_startup
CROSSING_OUT ?= build/crossings

crossings: rtl layout
	mkdir -p $(CROSSING_OUT)
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out $(CROSSING_OUT)/$$corner > $(CROSSING_OUT)/$$corner.txt 2>&1 || status=1; \
	  cat $(CROSSING_OUT)/$$corner.txt; \
	done; \
	signoff sim $(CROSSINGS) overrange --corner typ --samples 0 \
	  --out $(CROSSING_OUT)/overrange > $(CROSSING_OUT)/overrange.txt 2>&1 || status=1; \
	cat $(CROSSING_OUT)/overrange.txt; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/cdac.gds
	$(MAGIC) layout/cdac.tcl > build/layout/cdac.log 2>&1 || { cat build/layout/cdac.log; exit 1; }
	@grep -E "CDAC_BBOX|DRC errors" build/layout/cdac.log
	@test -s build/layout/cdac.gds

extract: layout
	signoff extract signoff/cdac.toml cdac

# the model's 4096-point FFT at one corner, with its parameter runs
SAMPLES ?= 0
sndr: rtl layout
	@status=0; signoff sim $(CONFIG) model_fft --corner $(CORNER) --samples $(SAMPLES) \
	  --out $(SIM_OUT)/sndr_$(CORNER) || status=$$?; \
	for log in $(SIM_OUT)/sndr_$(CORNER)/spec/model_fft/*/command.log; do \
	  echo "model FFT, $$(basename $$(dirname $$log)):"; \
	  grep -h -E "$(FFT_LINES)" $$log || status=1; \
	done; \
	exit $$status

# from the last `signoff run` of $(CONFIG)
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/sar_adc --out doc

clean:
	rm -rf build
