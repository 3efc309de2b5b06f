# LEVAR make targets

PYTHON ?= python3
CONFIG := signoff/levar.toml
BLOCKS := bench/blocks.toml
CORNER ?= tt

.PHONY: all channel test lane budget frontend slicer demux master driver droop bias_kick deskew offset dll training model-params signoff clean rtl reset plots

all: channel

# Channel model, generated
channel: channel/channel.sp

channel/channel.sp: channel/make_channel.py
	$(PYTHON) channel/make_channel.py

# Unit tests of the project's own measurement and model code
test: channel
	$(PYTHON) -m pytest -q tests

# Transistor lane at one corner
lane: channel
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Strobe-path stage delays and energy per bit from the lane run at one corner
budget: lane
	grep -E "^(stage_|strobe_delay_ps|slicer_clock_skew_ps|energy_pj_per_bit)" build/signoff/levar.sim.lane/spec/lane/$(CORNER)/command.log

# Block benches at one corner, those that no row reads from their own configuration
deskew:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

frontend slicer demux master driver droop bias_kick:
	signoff sim $(BLOCKS) $@ --corner $(CORNER)

# Offset mismatch bench at one corner, 20 samples
offset:
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples 20 -j 2

# Master DLL with its loop RTL in d_cosim, at one corner
dll:
	signoff sim $(CONFIG) dll --corner $(CORNER)

# Training logic: lint, Icarus compile, and a synthesis check on sky130_fd_sc_hd
RTL := $(sort $(wildcard rtl/*.sv))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl:
	@mkdir -p build/rtl
	@echo "rtl: Verilator lint"
	verilator --lint-only -Wall --top-module levar_logic $(RTL)
	@echo "rtl: Icarus compile"
	iverilog -g2012 -o build/rtl/levar_logic -s levar_logic $(RTL) 2> build/rtl/icarus.log \
		|| { cat build/rtl/icarus.log; exit 1; }
	@echo "rtl: Yosys synthesis, failing on any latch"
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top levar_logic; \
		synth -top levar_logic -flatten; \
		select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH* t:\$$_DLATCHSR*; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean; \
		select -assert-none t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__lpflow_*; \
		tee -q -o build/rtl/cells.txt stat -liberty $(LIBERTY)"
	@awk '/cells$$/ && !done { print "rtl: " $$1 " cells"; done = 1 } \
		/Chip area/ { print "rtl: area " $$NF " um2" }' build/rtl/cells.txt

# Logic reset test
reset:
	sh tb/reset_run.sh

# Training of the logic on the model at one corner
training: channel
	signoff sim $(CONFIG) training --corner $(CORNER)

# Model parameter files of the logic bench, measured at every corner and stopped before the model run
# The run prints no training_time, so signoff's verdict is not read, and each file must be written anew.
MODEL_CORNERS := tt ss ss_cold ff

model-params: channel
	for corner in $(MODEL_CORNERS); do \
		rm -f tests/cases/model_$$corner.txt; \
		LEVAR_PARAMETERS=$(CURDIR)/tests/cases/model_$$corner.txt signoff sim $(CONFIG) training --corner $$corner; \
		test -s tests/cases/model_$$corner.txt || { echo "no parameter file at $$corner"; exit 1; }; \
	done

# Training trace and bathtub of the model on the measured tt file, and the tt eye of a lane run made before
# with make lane
PLOTS := build/plots

plots:
	@mkdir -p $(PLOTS)
	iverilog -g2012 -o $(PLOTS)/training_tb tb/training_tb.sv tb/levar_harness.sv model/*.sv rtl/*.sv
	vvp -n $(PLOTS)/training_tb +params=tests/cases/model_tt.txt +trace=$(PLOTS)/trace_tt.txt > $(PLOTS)/training_tt.log
	$(PYTHON) -m tools.plot_training $(PLOTS)/trace_tt.txt doc/training_tt.png \
		"DQ1's codes in training, tt, model on tests/cases/model_tt.txt"
	$(PYTHON) -m tools.plot_bathtub $(PLOTS)/training_tt.log doc/bathtub_tt.png \
		"DQ1 at tt, model with 3 ps rms jitter on tests/cases/model_tt.txt"
	$(PYTHON) -m tools.plot_eye build/signoff/levar.sim.lane/spec/lane/tt doc/eye_tt.png \
		"Eye at the slicer input, tt, schematic lane of make lane"

# Whole sign-off
signoff: channel
	signoff run $(CONFIG)

clean:
	rm -rf build

# Self-checking logic bench on the model
.PHONY: logic
logic:
	$(PYTHON) tb/run_logic.py

# Each block's shortest bench at the crossed corners, one run at a time, outside CI
# A failed run is reported and the sweep goes on. Each run's log and CPU time go to build/sweeps.
SWEEPS := bench/sweeps.toml
SWEEP_BENCHES ?= dll deskew frontend demux driver master slicer bias_kick
SWEEP_CORNERS ?= ff_hot_low ss_cold_high sf fs ff_rc_high ss_rc_low

.PHONY: sweeps
sweeps:
	@mkdir -p build/sweeps
	@failed=""; \
	for corner in $(SWEEP_CORNERS); do \
		for bench in $(SWEEP_BENCHES); do \
			log=build/sweeps/$$bench.$$corner.log; \
			echo "sweeps: $$bench at $$corner, log in $$log"; \
			if /usr/bin/time -f "sweeps: cpu %U s user %S s system %e s wall" \
				signoff sim $(SWEEPS) $$bench --corner $$corner > $$log 2>&1; then \
				grep "^$$bench $$corner:" $$log; tail -n 1 $$log; \
			else \
				echo "sweeps: $$bench at $$corner FAILED, a missed row or a void run"; \
				grep "^$$bench $$corner:\|^row .* missed" $$log; tail -n 3 $$log; \
				failed="$$failed $$bench.$$corner"; \
			fi; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "sweeps: failed runs:$$failed"; exit 1; fi; \
	echo "sweeps: every run finished and met its rows"
