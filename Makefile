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

typical: rtl layout
	signoff sim $(CONFIG) ramp --corner typ --samples 0

corners: rtl layout
	signoff sim $(CONFIG) ramp --corner slow --samples 0
	signoff sim $(CONFIG) ramp --corner fast --samples 0

residue: rtl layout
	signoff sim $(CONFIG) residue residue_startup ota_loops --corner $(CORNER) --samples 0 -j 3

# each block's shortest bench at the crossings beyond the locked corners, and the converter
# over range at typical; outside CI, results in doc/crossings.md
CROSSINGS := crossings/sar_adc.toml
CROSSING_CORNERS := slow fast_hot_low slow_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := switch_ron switch_stress bit_settling comparator ota_loops residue residue_startup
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
	signoff sim $(CONFIG) model_fft --corner $(CORNER) --samples $(SAMPLES)

# from the last `signoff run` of $(CONFIG)
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/sar_adc --out doc

clean:
	rm -rf build
