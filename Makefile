# Hohscal make targets

SIGNOFF ?= signoff
CONFIG := signoff/hohscal.toml
CORE_CONFIG := signoff/core.toml
SIM := build/signoff/hohscal.sim
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: sim test unit-tests signoff bench layout picture crossed switch-sweep match-2mhz clean

# Run the function bench at tt and print the output currents
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	tclsh scripts/show_function.tcl $(SIM).function/spec/function/tt

# Run everything that CI runs
# The test summary comes last, so that its count line closes the log.
test: layout
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	tclsh scripts/bench_times.tcl build/signoff/hohscal || status=1; \
	echo "Pending list (signoff/pending):"; \
	cat signoff/pending || status=1; \
	echo "Measurement tests (tests/all.tcl):"; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

# Run the measurement tests alone
unit-tests:
	tclsh tests/all.tcl

# Run the whole sign-off alone
signoff: layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# Draw the core from the kit's generators into build/layout/core.gds
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null
	test -s build/layout/core.gds

# Render the drawn core to doc/core_layout.png
picture: layout
	$(PYTHON_EXE) scripts/layout_picture.py build/layout/core.gds doc/core_layout.png

# Run each block's shortest bench at the crossed corners, outside CI
crossed:
	tclsh sweeps/sweep.tcl crossed

# Sweep the switch widths at slow_cold and 20 MHz, outside CI
switch-sweep:
	tclsh sweeps/sweep.tcl switch_width

# Record output mismatch at 2 MHz with 30 samples, outside CI
match-2mhz:
	tclsh sweeps/sweep.tcl match_2mhz

# Run one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
BENCH ?= function
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
