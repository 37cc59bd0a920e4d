# duiforwardclock build, tests and benches
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
CORNER ?= tt
SIGNOFF := signoff

all: $(BIN)/loopmeas $(BIN)/bandmeas $(BIN)/driftmeas $(BIN)/benchmeas

$(BIN)/loopmeas: tools/loopmeas.cpp tools/loopmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/bandmeas: tools/bandmeas.cpp tools/bandmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/driftmeas: tools/driftmeas.cpp tools/driftmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/benchmeas: tools/benchmeas.cpp tools/benchmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/%_test: tests/%_test.cpp tools/%.hpp tests/check.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: all $(BIN)/loopmeas_test $(BIN)/bandmeas_test $(BIN)/driftmeas_test $(BIN)/benchmeas_test
	tests/run

# logic: Verilator lint, a Yosys read with a latch check, and the Icarus reset test
RTL := $(wildcard rtl/*.sv)

rtl-lint:
	verilator --lint-only -Wall --top-module pll_logic $(RTL)
	@mkdir -p build/logic
	yosys -l build/logic/yosys.log -p 'read_slang $(RTL) --top pll_logic; synth -top pll_logic; select -assert-none t:$$_DLATCH*; stat' > /dev/null
	@echo "rtl-lint: Verilator clean, Yosys read and synthesised pll_logic with no latch"

logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/reset_tb.vvp -s reset_tb tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset_tb.vvp

# behavioural loop cases of the logic in Icarus, about 6 minutes
LOOP_CASES := nominal slow_bank fast_bank dead_pump ref_stop long_pulse drift self_test bad_bank

logic-loop:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/loop_tb.vvp -s loop_tb tests/logic/loop_tb.sv $(RTL)
	@for name in $(LOOP_CASES); do \
	    vvp -n build/logic/loop_tb.vvp +case=$$name > build/logic/loop_$$name.log || exit 1; \
	    grep -q '^errors = 0$$' build/logic/loop_$$name.log \
	        || { grep FAIL build/logic/loop_$$name.log; echo "logic-loop: case $$name failed"; exit 1; }; \
	    echo "logic-loop: case $$name passed"; \
	done

.PHONY: rtl-lint logic-reset logic-loop

# the transistor loop at one corner, both references at tt, about 25 minutes
loop: all
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out build/sim/loop-$(CORNER) -j 2

# one block bench at one corner: make bench BENCH=cp CORNER=slow
bench: all
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER) -j 1

# plots from the runs of make loop and the band bench at each corner (matplotlib)
RUNS := build/sim
plots:
	python3 doc/plots.py tuning doc/tuning.png $(foreach c,tt slow fast,$(c)=$(RUNS)/vco_bands-$(c)/spec/vco_bands/$(c)/run.log)
	python3 doc/plots.py lock doc/lock.png $(foreach c,tt slow fast,$(c)=$(wildcard $(RUNS)/loop-$(c)/spec/loop/*_250*/trace.txt))

signoff: all
	$(SIGNOFF) run signoff/pll.toml

.PHONY: all test loop bench plots signoff
