# Hohscal make targets

SIGNOFF ?= signoff
CONFIG := signoff/hohscal.toml
CORE_CONFIG := signoff/core.toml
SIM := build/signoff/hohscal.sim
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: sim test unit-tests signoff bench layout logic flow picture plots noise crossed switch-sweep match-2mhz mismatch-corners unit-long function-transistors ready-run ready-transistors recovery-run model-sweep clean

# Run the function bench at tt and print the output currents
# Draw the core first, since the bench simulates its extracted layout.
sim: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	tclsh scripts/show_function.tcl $(SIM).function/spec/function/tt

# Run everything that CI runs
# The core's own sign-off and the measurement tests run beside the whole
# circuit's sign-off, which keeps every core busy while its first checks run
# one at a time. Their logs are printed when it has ended. The test summary
# comes last, so that its count line closes the log.
test: layout logic
	@status=0; \
	echo "Running $(CORE_CONFIG) in the background, its log in build/core_signoff.log"; \
	( $(SIGNOFF) run $(CORE_CONFIG) > build/core_signoff.log 2>&1 ) & core=$$!; \
	echo "Running tests/all.tcl in the background, its log in build/unit_tests.log"; \
	( tclsh tests/all.tcl > build/unit_tests.log 2>&1 ) & tests=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$core || status=1; \
	echo "Sign-off of $(CORE_CONFIG):"; \
	cat build/core_signoff.log || status=1; \
	tclsh scripts/bench_times.tcl build/signoff/hohscal || status=1; \
	echo "Pending list (signoff/pending):"; \
	cat signoff/pending || status=1; \
	echo "Measurement tests (tests/all.tcl):"; \
	wait $$tests || status=1; \
	cat build/unit_tests.log || status=1; \
	exit $$status

# Run the measurement tests alone
unit-tests:
	tclsh tests/all.tcl

# Run the whole sign-off alone
signoff: layout logic
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# Draw the core from the kit's generators into build/layout/core.gds
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null
	test -s build/layout/core.gds

# Synthesise the controller into build/logic/bias_ctrl.spice
# signoff compares it with the committed cells/bias_ctrl.spice. Copy it there
# after a change of rtl/bias_ctrl.sv.
logic:
	tclsh scripts/logic_netlist.tcl rtl/bias_ctrl.sv build/logic/bias_ctrl.spice

# Take the controller through the stock OpenROAD flow into build/flow
flow:
	tclsh flow/run.tcl

# Render the drawn core to doc/core_layout.png
picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py build/layout/core.gds doc/core_layout.png

# Run the plot benches into build/plots and draw doc/unit_vs_clock.png,
# doc/startup.png and doc/loop_gain.png, outside CI
plots: layout
	tclsh scripts/plots.tcl run
	tclsh scripts/plots.tcl draw

# Estimate the output noise of iout_unit at tt, 10 MHz, outside CI
noise: layout
	tclsh scripts/plots.tcl noise

# Run each block's shortest bench at the crossed corners, outside CI
crossed:
	tclsh sweeps/sweep.tcl crossed

# Sweep the switch widths at slow_cold and 20 MHz, outside CI
switch-sweep:
	tclsh sweeps/sweep.tcl switch_width

# Record output mismatch at 2 MHz with 30 samples, outside CI
match-2mhz:
	tclsh sweeps/sweep.tcl match_2mhz

# Record the unit error over 30 samples at slow_cold and fast_hot, outside CI
# Each corner runs at 2 and 20 MHz with the clk duty at 45 and 55 %. Name
# the cores for each run with SWEEP_CORES, 3 unless set.
mismatch-corners: layout
	tclsh sweeps/sweep.tcl mismatch_corners

# Run the unit bench at slow_cold, 20 MHz, for 60 us at three duties, outside CI
unit-long: layout
	tclsh sweeps/sweep.tcl unit_long

# Run the function bench at tt with the controller as transistors, outside CI
function-transistors: layout
	tclsh sweeps/sweep.tcl function_transistors

# Check ready on a 1 ms supply ramp at 20 MHz, outside CI
# Name more corners with READY_CORNERS="tt slow_cold fast_hot".
READY_CORNERS ?= tt
ready-run: layout
	tclsh sweeps/sweep.tcl ready_run $(READY_CORNERS)

# Count to ready on the controller's transistors alone at tt, outside CI
ready-transistors:
	tclsh sweeps/sweep.tcl ready_transistors

# Record recovery from a clock gap and a rate step, outside CI
recovery-run: layout
	tclsh sweeps/sweep.tcl recovery_run

# Sweep the model over the rate range, a clock stop and two rate steps, outside CI
# MODEL_PARAMETERS is a parameter file that the model bench writes in its run
# folder. The default holds the design values.
MODEL_PARAMETERS ?= tests/cases/model_nominal.txt
model-sweep:
	tclsh scripts/model_sweep.tcl $(MODEL_PARAMETERS) build/sweeps/model

# Run one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
BENCH ?= function
CORNER ?= tt
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
