# Hohscal make targets

SIGNOFF ?= signoff
CONFIG := signoff/hohscal.toml
SIM := build/signoff/hohscal.sim

.PHONY: sim test unit-tests signoff bench corner clean

# Run the function bench at tt and print the output currents
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	tclsh scripts/show_function.tcl $(SIM).function/spec/function/tt

# Run everything that CI runs
# The test summary comes last, so that its count line closes the log.
test:
	@status=0; \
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
signoff:
	$(SIGNOFF) run $(CONFIG)

# Run one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
BENCH ?= function
CORNER ?= tt
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
