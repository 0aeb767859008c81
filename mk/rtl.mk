# RTL: co-simulation build, testbenches, the logic bench, lint and synthesis read

RTL_BUILD    := build/rtl
COSIM_BUILD  := build/cosim
LOGIC_SOURCES := rtl/sync_bits.sv rtl/div_counter.sv rtl/gray_sample.sv rtl/count_window.sv \
                 rtl/band_search.sv rtl/pump_trim.sv rtl/lock_detect.sv rtl/registers.sv \
                 rtl/sequencer.sv rtl/modulator.sv rtl/pilotspread_logic.sv
LOGIC_MODULES := sync_bits div_counter gray_sample count_window band_search pump_trim lock_detect \
                 registers sequencer modulator pilotspread_logic
RTL_SOURCES  := rtl/modulator.sv
COSIM_VVP    := $(COSIM_BUILD)/modulator.vvp
RTL_BENCHES  := modulator_tb modulator_reset_tb
IVERILOG     ?= iverilog
VVP          ?= vvp
VERILATOR    ?= verilator
YOSYS        ?= yosys

.PHONY: rtl rtl-test rtl-lint rtl-synth-read logic-bench logic-bench-check

rtl: $(COSIM_VVP) $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)

$(COSIM_VVP): $(RTL_SOURCES) rtl/modulator_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s modulator_cosim -o $@ $^

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

# vvp -N makes a bench's $stop on a failure exit non-zero. The last line is
# checked as well, so a bench that dies early can't pass. The logic bench is left to
# the sign-off, which runs it as the logic_bench and logic_reset rows.
rtl-test: rtl rtl-lint rtl-synth-read
	@for bench in $(RTL_BENCHES); do \
	  $(VVP) -N $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log; status=$$?; \
	  cat $(RTL_BUILD)/$$bench.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 $(RTL_BUILD)/$$bench.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'; then \
	    echo "$$bench failed"; exit 1; \
	  fi; \
	done

# The logic bench and reset test as the sign-off runs them
logic-bench:
	sh tests/rtl/run_logic.sh

# The same, failing on any failed check of a case that is not a listed miss
logic-bench-check:
	@mkdir -p $(RTL_BUILD)
	@sh tests/rtl/run_logic.sh > $(RTL_BUILD)/logic_bench.log; status=$$?; \
	cat $(RTL_BUILD)/logic_bench.log; \
	if [ $$status -ne 0 ] || ! tail -n 1 $(RTL_BUILD)/logic_bench.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$' \
	   || ! grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/logic_bench.log; then \
	  echo "logic bench failed"; exit 1; \
	fi

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module modulator $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module modulator_cosim $(RTL_SOURCES) rtl/modulator_cosim.sv
	@for module in $(LOGIC_MODULES); do \
	  $(VERILATOR) --lint-only -Wall --top-module $$module $(LOGIC_SOURCES) || exit 1; \
	done

# Yosys's abc can hang where TMPDIR is long, so point it at /tmp.
rtl-synth-read:
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/yosys.log \
	  -p 'read_slang $(RTL_SOURCES); synth -top modulator; check -assert'
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/yosys_logic.log \
	  -p 'read_slang $(LOGIC_SOURCES); synth -top pilotspread_logic; check -assert'
