# foyerpump
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIG := signoff/foyerpump.toml
export TMPDIR ?= /tmp

.PHONY: all rtl tracking test pytest signoff gmid clean logic-reset sweeps tracking-low-buffer startup-low-voc tracking-low-voc tracking-bottom-voc

all: tracking

# compile the search for co-simulation
rtl: build/mppt.vvp

build/mppt.vvp: rtl/mppt.sv tb/mppt_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# main job: the whole circuit at tt and Voc 2.0 V
tracking: rtl
	signoff sim $(CONFIG) tracking --corner tt --at vdd=1.8 --at voc=2.0 | tee build/tracking.log
	@grep -E "m_settled|p_hold_uw|p_uw_m|power_pct" build/tracking.log

# project tests, then the whole sign-off run
test: pytest signoff

pytest: rtl
	python3 -m pytest -v tests

signoff: rtl
	signoff run $(CONFIG)

# gm/ID tables on the kit
gmid:
	@mkdir -p build
	for kind in nfet nfet_lvt pfet pfet_lvt; do \
	  for corner in tt ss_cold ff_hot; do python3 tools/gmid.py $$kind --corner $$corner; done; \
	done | tee build/gmid.txt

clean:
	rm -rf build

# reset test of the logic in Icarus
logic-reset:
	@mkdir -p build
	iverilog -g2012 -o build/mppt_reset.vvp rtl/mppt.sv tb/mppt_reset_tb.sv
	vvp -n build/mppt_reset.vvp

# longer runs kept out of CI; each leaves its figures in build/sweeps
sweeps: tracking-low-buffer startup-low-voc tracking-low-voc tracking-bottom-voc

tracking-low-buffer: rtl
	@mkdir -p build/sweeps
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) tracking --corner $$corner --at vdd=1.6 -j 2; \
	done 2>&1 | tee build/sweeps/tracking_low_buffer.log

startup-low-voc: rtl
	@mkdir -p build/sweeps
	for voc in 1.2 1.4 1.6; do \
	  signoff sim $(CONFIG) startup --corner tt --at voc=$$voc; \
	done 2>&1 | tee build/sweeps/startup_low_voc.log

tracking-low-voc: rtl
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) tracking --corner tt --at vdd=1.8 --at voc=0.5 2>&1 | tee build/sweeps/tracking_low_voc.log

tracking-bottom-voc: rtl
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) tracking --corner ss_cold,ff_hot --at vdd=1.8 --at voc=1.0 -j 2 --out build/sweeps/tracking_bottom_voc \
	  2>&1 | tee build/sweeps/tracking_bottom_voc.log
