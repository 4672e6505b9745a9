# RTL SOURCES AND TOOLS
RTL_SOURCES   := rtl/sigtide_adder.sv rtl/sigtide_mash.sv rtl/sigtide_spread_centre.sv rtl/sigtide_profile.sv rtl/sigtide_divctl.sv
LOGIC_SOURCES := $(RTL_SOURCES) rtl/sigtide_calibration_pkg.sv rtl/sigtide_sync.sv rtl/sigtide_lock_detect.sv \
                 rtl/sigtide_registers.sv rtl/sigtide_sequencer.sv rtl/sigtide_logic.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/sigtide_loop_cosim.sv
BENCH_SOURCES := $(LOGIC_SOURCES) rtl/sigtide_loop_cosim.sv
RTL_BENCHES   := $(sort $(wildcard tests/rtl/tb_*.sv))

IVERILOG ?= iverilog
VVP      ?= vvp

COSIM_DIR    ?= build/cosim
RTL_TEST_DIR ?= build/rtl-test

.PHONY: cosim rtl-test

# ICARUS MODEL FOR d_cosim
# The RTL has no timescale of its own. The command file gives it 1 ns units
# and 1 ps precision, so d_cosim maps ngspice time to picoseconds rather
# than the Icarus default of whole seconds.
cosim: $(COSIM_DIR)/sigtide_loop_cosim.vvp

$(COSIM_DIR)/timescale.f:
	mkdir -p $(@D)
	printf '+timescale+1ns/1ps\n' > $@

$(COSIM_DIR)/sigtide_loop_cosim.vvp: $(COSIM_SOURCES) $(COSIM_DIR)/timescale.f
	$(IVERILOG) -g2012 -Wall -f $(COSIM_DIR)/timescale.f -s sigtide_loop_cosim -o $@ $(COSIM_SOURCES)

# ICARUS TESTBENCHES
# Every bench prints one VERDICT line and a MISS line for each failed check. The package goes
# ahead of the bench, because Icarus resolves a package name only after its declaration.
PACKAGES := $(filter %_pkg.sv,$(BENCH_SOURCES))

$(RTL_TEST_DIR)/%.vvp: tests/rtl/%.sv tests/rtl/bench_checks.svh $(BENCH_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I tests/rtl -s $* -o $@ $(PACKAGES) $< $(filter-out $(PACKAGES),$(BENCH_SOURCES))

rtl-test: $(RTL_BENCHES:tests/rtl/%.sv=$(RTL_TEST_DIR)/%.vvp)
	@status=0; \
	for bench in $^; do \
	    log=$${bench%.vvp}.log; \
	    $(VVP) -n $$bench > $$log 2>&1 || status=1; \
	    grep -E '^(MISS|VERDICT)' $$log || echo "VERDICT $$bench missing"; \
	    grep -q '^VERDICT .* PASS' $$log || status=1; \
	done; \
	exit $$status

# RESET BENCH
# Prints the single figure line on stdout and nothing else.
RESET_DIR ?= build/reset-bench

.PHONY: reset-bench

$(RESET_DIR)/reset_bench.vvp: tests/rtl/reset_bench.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -s reset_bench -o $@ $< $(LOGIC_SOURCES) 1>&2

reset-bench: $(RESET_DIR)/reset_bench.vvp
	@$(VVP) -n $< > $(RESET_DIR)/reset_bench.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || ! grep -qE '^unknown_outputs = [0-9]+$$' $(RESET_DIR)/reset_bench.log; then \
	    cat $(RESET_DIR)/reset_bench.log 1>&2; exit 1; \
	fi; \
	grep -E '^unknown_outputs = [0-9]+$$' $(RESET_DIR)/reset_bench.log
