# foyerpump
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIG := signoff/foyerpump.toml
export TMPDIR ?= /tmp

.PHONY: all rtl layout extract sensor-netlist plot datasheet-plots tracking test pytest signoff gmid clean logic logic-vcd flow sweeps tracking-low-buffer startup-low-voc tracking-low-voc crossings startup-frame tracking-bottom-voc controller-frame model model-sweep model-sweep-params

all: tracking

# compile the search for co-simulation
rtl: build/mppt.vvp

build/mppt.vvp: rtl/mppt.sv tb/mppt_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# draw pump_core, the sensor and the comparator
layout:
	python3 layout/pump_core.py build/gds/pump_core.gds
	python3 layout/sensor.py build/gds/sensor.gds
	python3 layout/comparator.py build/gds/comparator.gds

# Extract pump_core and the sensor and merge their parallel units for simulation. The sense nets
# keep their small couplings, since the copy rests on them.
extract: layout sensor-netlist
	signoff extract signoff/pump_core.toml pump_core -D merged=""
	python3 tools/merge_parallel.py build/extracted/pump_core.spice build/extracted/pump_core_merged.spice --ground VSS --ground-below 1f \
	  --keep REP,SGATE,sense_drain

# pump_core with wiring resistance through pump_eff at tt, outside CI (18 minutes on one core here):
# prints the efficiency and the largest excursion of the VSS, VBUF and VIN pieces from their ports
CORE_RC := build/core_rc
.PHONY: core-rc
core-rc: layout
	signoff extract tools/pump_core_rc.toml pump_core -D rc_netlist="" --to $(CORE_RC) --out $(CORE_RC)/extract
	python3 tools/rail_bounce.py deck $(CORE_RC)/pump_core.spice benches/pump_eff.sp $(CORE_RC)/pump_eff_rc.sp
	signoff sim tools/pump_core_rc.toml pump_eff --corner tt --out $(CORE_RC)/sim 2>&1 | tee $(CORE_RC)/sim.log
	python3 tools/rail_bounce.py report $(CORE_RC)/sim $(CORE_RC)/pump_core.spice | tee $(CORE_RC)/rails.log

# the sensor's 40 gate reference units become one device with m, as in the schematic
sensor-netlist: layout
	signoff extract signoff/sensor.toml sensor -D merged=""
	python3 tools/merge_parallel.py build/extracted/sensor.spice build/extracted/sensor_merged.spice --ground VSS --ground-below 1f

# picture of the layout for the notes
plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/pump_core.gds doc/pump_core_layout.png

# datasheet plots: pump efficiency on both netlists over Voc and corners, the start-up waveforms
# that the last `signoff run` left, and the model sweep that make model-sweep wrote
STARTUP_RUNS ?= build/signoff/foyerpump/spec/startup
datasheet-plots: rtl extract
	@mkdir -p build/plots
	signoff sim $(CONFIG) pump_eff --corner tt,ss_cold,ff_hot --at vdd=1.8 --at voc=1.2,1.4,1.6,1.8,2.0 -j 2 --out build/plots/pump_eff_extracted
	signoff sim $(CONFIG) pump_eff --corner tt,ss_cold,ff_hot --at vdd=1.8 --at voc=1.2,1.4,1.6,1.8,2.0 -j 2 --schematic --out build/plots/pump_eff_schematic
	python3 tools/plot_pump_eff.py build/plots/pump_eff_extracted build/plots/pump_eff_schematic doc/pump_eff.png
	python3 tools/plot_startup.py $(STARTUP_RUNS) doc/startup.png
	python3 tools/plot_model_sweep.py doc/model_sweep.csv doc/model_sweep.png

# main job: the whole circuit at tt and Voc 2.0 V
tracking: rtl extract
	signoff sim $(CONFIG) tracking --corner tt --at vdd=1.8 --at voc=2.0 | tee build/tracking.log
	@grep -E "m_settled|p_hold_uw|p_uw_m|power_pct" build/tracking.log

# the search logic through the stock OpenROAD flow, with its slack and power reports in build/flow
flow:
	flow/run.sh

# Run the drawn blocks' configurations beside the whole circuit's, since they are short and the
# whole circuit's run sets CI's time; their logs are printed once all have finished.
define run_signoff
signoff run signoff/pump_core.toml > build/pump_core_signoff.log 2>&1 & core=$$!; \
{ status=0; \
  signoff run signoff/sensor.toml > build/sensor_signoff.log 2>&1 || status=1; \
  signoff run signoff/comparator.toml > build/comparator_signoff.log 2>&1 || status=1; \
  exit $$status; } & blocks=$$!; \
whole=0; signoff run $(CONFIG) || whole=$$?; \
drawn=0; wait $$core || drawn=$$?; \
sense=0; wait $$blocks || sense=$$?; \
cat build/pump_core_signoff.log build/sensor_signoff.log build/comparator_signoff.log; \
test $$whole -eq 0 -a $$drawn -eq 0 -a $$sense -eq 0
endef

# The project's tests, then the whole sign-off run. The tests (about 8 minutes on one core) run
# beside the sign-off runs, and their log is printed once both have finished; either failing fails
# the target.
test: rtl extract flow
	python3 -m pytest -v tests > build/pytest.log 2>&1 & tests=$$!; \
	signed=0; ( $(run_signoff) ) || signed=$$?; \
	passed=0; wait $$tests || passed=$$?; \
	echo "== project tests (python3 -m pytest -v tests)"; cat build/pytest.log; \
	test $$signed -eq 0 -a $$passed -eq 0

pytest: rtl
	python3 -m pytest -v tests

signoff: rtl extract flow
	$(run_signoff)

# gm/ID tables on the kit
gmid:
	@mkdir -p build
	for kind in nfet nfet_lvt pfet pfet_lvt; do \
	  for corner in tt ss_cold ff_hot; do python3 tools/gmid.py $$kind --corner $$corner; done; \
	done | tee build/gmid.txt

clean:
	rm -rf build

# The logic in Icarus: the reset test on the RTL, the testbench around the model with its
# directed cases, and the reset test again on the routed netlist that make flow leaves. Each
# must print its result line, since a simulation that stops early prints none.
MODEL_PARAMS := tests/cases/model_params_tt.txt
LOGIC_BENCH := model/model_parameters.sv rtl/mppt.sv model/foyerpump_model.sv tb/mppt_directed.sv tb/foyerpump_model_tb.sv
ROUTED_LOGIC := build/flow/results/sky130hd/mppt/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic:
	@mkdir -p build/logic
	@echo "== reset test on the RTL"
	iverilog -g2012 -o build/logic/mppt_reset.vvp rtl/mppt.sv tb/mppt_reset_tb.sv
	vvp -n build/logic/mppt_reset.vvp | tee build/logic/reset.log
	@grep -q -E '^unknown_outputs = [0-9]+$$' build/logic/reset.log || { echo "the reset test printed no result"; exit 1; }
	@echo "== testbench around the model"
	iverilog -g2012 -I tb -o build/logic/model_tb.vvp $(LOGIC_BENCH)
	vvp -n build/logic/model_tb.vvp +model_params=$(MODEL_PARAMS) | tee build/logic/model_tb.log
	@grep -q -E '^failures = [0-9]+$$' build/logic/model_tb.log || { echo "the testbench printed no result"; exit 1; }
	@echo "== reset test on the routed netlist"
	@test -f $(ROUTED_LOGIC) || { echo "no routed netlist $(ROUTED_LOGIC); run make flow first"; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/mppt_reset_gates.vvp \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(ROUTED_LOGIC) tb/mppt_reset_tb.sv
	vvp -n build/logic/mppt_reset_gates.vvp | tee build/logic/reset_gates.log
	@grep -q -E '^unknown_outputs = [0-9]+$$' build/logic/reset_gates.log || { echo "the gate-level reset test printed no result"; exit 1; }

# one frame of the logic's activity at Voc 1.2 V, for the power report
logic-vcd:
	@mkdir -p build/logic
	iverilog -g2012 -I tb -o build/logic/model_tb.vvp $(LOGIC_BENCH)
	vvp -n build/logic/model_tb.vvp +model_params=$(MODEL_PARAMS) +vcd=build/logic/mppt_frame.vcd \
	  | tee build/logic/model_tb_vcd.log
	@grep -q -E '^failures = 0$$' build/logic/model_tb_vcd.log || { echo "the testbench failed, so the VCD is void"; exit 1; }

# Real-number model against pump_core at tt. The bench's parameter file is kept as the test case
# that the logic testbench and the model's own tests read.
MODEL_RUN := build/model_tt/spec/model/tt_voc_2.0

# The parameter file is kept even where a row of the run misses; the target still fails then.
model: extract flow
	status=0; signoff sim $(CONFIG) model --corner tt --at voc=2.0 --out build/model_tt 2>&1 | tee build/model_tt.log || status=$$?; \
	{ echo "# generated by make model (benches/model_bench.py at tt, VBUF 1.8 V)"; tail -n +2 $(MODEL_RUN)/model_params.txt; } \
	  > tests/cases/model_params_tt.txt; \
	exit $$status

# the model's Voc sweep from 0.5 to 2.0 V, which the model bench at tt writes; kept, as the
# parameters are, where a row of the run misses
model-sweep:
	status=0; $(MAKE) -s model || status=$$?; \
	cp $(MODEL_RUN)/model_sweep.csv doc/model_sweep.csv; \
	exit $$status

# the same sweep in Icarus alone, on the parameter file that make model last kept (about a minute)
model-sweep-params:
	python3 benches/model_bench.py --sweep-only $(MODEL_PARAMS) --out build/model_sweep/model_sweep.csv

# longer runs kept out of CI; each leaves its figures in build/sweeps
sweeps: tracking-low-buffer controller-frame startup-frame startup-low-voc tracking-low-voc tracking-bottom-voc

tracking-low-buffer: rtl extract
	@mkdir -p build/sweeps
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) tracking --corner $$corner --at vdd=1.6 --at voc=1.2,2.0 -j 2 --out build/sweeps/tracking_low_buffer_$$corner; \
	done 2>&1 | tee build/sweeps/tracking_low_buffer.log

# controller current over the whole first frame, beside the sums that CI's shorter run makes
controller-frame: rtl extract flow
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) controller --corner tt --at t_run=18.3e-3 --out build/sweeps/controller_frame 2>&1 \
	  | tee build/sweeps/controller_frame.log

# start-up over a whole 17 ms frame after RUN, at tt
startup-frame: rtl extract
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) startup --corner tt --at t_stop=22e-3 --out build/sweeps/startup_frame 2>&1 | tee build/sweeps/startup_frame.log

# The low-Voc runs get the whole 22 ms, because the cell charges slower there. Where OV never
# cycles, the run ends void and its figures stay in the log.
startup-low-voc: rtl extract
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) startup --corner tt --at voc=1.2,1.4,1.6 --at t_stop=22e-3 -j 3 --out build/sweeps/startup_low_voc \
	  2>&1 | tee build/sweeps/startup_low_voc.log

tracking-low-voc: rtl extract
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) tracking --corner tt --at vdd=1.8 --at voc=0.5 --out build/sweeps/tracking_low_voc 2>&1 \
	  | tee build/sweeps/tracking_low_voc.log

tracking-bottom-voc: rtl extract
	@mkdir -p build/sweeps
	signoff sim $(CONFIG) tracking --corner ss_cold,ff_hot --at vdd=1.8 --at voc=1.0 -j 2 --out build/sweeps/tracking_bottom_voc \
	  2>&1 | tee build/sweeps/tracking_bottom_voc.log

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := pump_eff enable_trip bias_start regulation sensor_loop comparator_trip lvlshift_levels
CROSSING_CORNERS := ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc

crossings: rtl extract
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.log
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    echo "== $$bench at $$corner" | tee -a build/crossings/crossings.log; \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner 2>&1 \
	      | tee -a build/crossings/crossings.log || failed=1; \
	  done; \
	done; \
	exit $$failed

# The wake counters' count and current (Gear), the wake block's clears, divider and ready delay,
# and the start-up charge path asleep, outside CI
.PHONY: wake-divider
wake-divider:
	@mkdir -p build/wake
	rm -rf build/wake/runs
	signoff sim tools/wake_blocks.toml wake_toggle wake_divider charge_path --corner tt,ss_cold,ff_hot -j 2 --out build/wake/runs 2>&1 \
	  | tee build/wake/wake_divider.log
