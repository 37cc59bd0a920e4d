# duiforwardclock build, tests and benches
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
CORNER ?= tt
SIGNOFF := signoff

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

all: build/gds/bank.gds build/extracted/bank_joined.spice $(BIN)/loopmeas $(BIN)/bandmeas $(BIN)/driftmeas $(BIN)/benchmeas $(BIN)/pumpmeas $(BIN)/banknoise $(BIN)/loopparams $(BIN)/dutymeas $(BIN)/stressmeas $(BIN)/bankstep $(BIN)/startmeas $(BIN)/spurmeas $(BIN)/fingermerge $(BIN)/flowmeas $(BIN)/model $(BIN)/noisemeas

# bank layout from IHP's PCells
build/gds/bank.gds: layout/bank.py
	@mkdir -p build/gds
	rm -f $@
	$(KLAYOUT) -zz -r layout/bank.py
	@test -s $@ || { echo "make: layout/bank.py wrote no $@" >&2; exit 1; }

# The bank as the loop simulates it: Magic's capacitance-only extraction from the bank's own
# configuration, with each switch's fingers joined into one instance of m fingers
# (tools/fingermerge.hpp). Generated, not committed.
build/extracted/bank_joined.spice: build/gds/bank.gds $(BIN)/fingermerge signoff/bank.toml
	rm -rf build/extracted/magic $@
	$(SIGNOFF) extract signoff/bank.toml bank --to build/extracted/magic --out build/extracted/magic.log
	$(BIN)/fingermerge build/extracted/magic/bank.spice $@

bank-png: build/gds/bank.gds layout/bank_png.py
	$(KLAYOUT) -zz -r layout/bank_png.py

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

$(BIN)/pumpmeas: tools/pumpmeas.cpp tools/pumpmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/spurmeas: tools/spurmeas.cpp tools/spurmeas.hpp tools/pumpmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/banknoise: tools/banknoise.cpp tools/banknoise.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/stressmeas: tools/stressmeas.cpp tools/stressmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/bankstep: tools/bankstep.cpp tools/bankstep.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/loopparams: tools/loopparams.cpp tools/loopparams.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/dutymeas: tools/dutymeas.cpp tools/dutymeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/startmeas: tools/startmeas.cpp tools/startmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/fingermerge: tools/fingermerge.cpp tools/fingermerge.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/flowmeas: tools/flowmeas.cpp tools/flowmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/noisemeas: tools/noisemeas.cpp tools/noisemeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/spurmeas_test: tools/pumpmeas.hpp

$(BIN)/%_test: tests/%_test.cpp tools/%.hpp tests/check.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: all $(BIN)/loopmeas_test $(BIN)/bandmeas_test $(BIN)/driftmeas_test $(BIN)/benchmeas_test $(BIN)/pumpmeas_test $(BIN)/banknoise_test $(BIN)/loopparams_test $(BIN)/dutymeas_test $(BIN)/stressmeas_test $(BIN)/bankstep_test $(BIN)/startmeas_test $(BIN)/spurmeas_test $(BIN)/fingermerge_test $(BIN)/flowmeas_test $(BIN)/model_test $(BIN)/noisemeas_test $(BIN)/noise_test
	tests/run

# logic: Verilator lint, a Yosys read with a latch check, and the Icarus reset test
RTL := $(wildcard rtl/*.sv)

rtl-lint:
	verilator --lint-only -Wall --top-module pll_logic $(RTL)
	@mkdir -p build/logic
	yosys -l build/logic/yosys.log -p 'read_slang $(RTL) --top pll_logic; synth -top pll_logic; select -assert-none t:$$_DLATCH*; stat' > /dev/null
	@echo "rtl-lint: Verilator clean, Yosys read and synthesised pll_logic with no latch"

# every block's shortest bench at the crossing corners, and the loop model at every crossing of
# supply and temperature with each device corner, outside CI
crossings: all
	benches/crossings/run

crossings-loop: all
	benches/crossings/run loop

logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/reset_tb.vvp -s reset_tb tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset_tb.vvp

.PHONY: rtl-lint logic-reset crossings-loop

# the loop bench at one corner, both references at tt: the settling and in-lock runs
loop: all
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out build/sim/loop-$(CORNER) -j 2

# the same with the whole settling on transistors, outside CI (over 30 minutes a corner)
loop-long: all
	LOOP_FORM=long $(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out build/sim/loop-long-$(CORNER) -j 2

# one block bench at one corner: make bench BENCH=cp CORNER=slow
bench: all
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER) -j 1

# plots from the runs of make loop and the band bench at each corner (Debian's matplotlib,
# which tools/setup installs for the system Python)
PLOT_PYTHON ?= /usr/bin/python3
RUNS := build/sim
plots:
	$(PLOT_PYTHON) doc/plots.py tuning doc/tuning.png $(foreach c,tt slow fast,$(c)=$(RUNS)/vco_bands-$(c)/spec/vco_bands/$(c)/run.log)
	$(PLOT_PYTHON) doc/plots.py lock doc/lock.png $(foreach c,tt slow fast,"$(c)=$(wildcard $(RUNS)/loop-$(c)/spec/loop/*_250*/trace.txt)" "$(c) model=$(wildcard $(RUNS)/loop-$(c)/spec/loop/*_250*/model_trace.txt)")

# loop model around the Verilated logic
LOGIC_SV ?= $(wildcard rtl/*.sv)
LOGIC_DIR := build/obj_logic
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_OBJECTS := $(patsubst %,build/obj_model/%.o,parameters tank network linear noise logic loop)
MODEL_FLAGS := $(CXXFLAGS) -Imodel -I$(LOGIC_DIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOGIC_LIBS := $(LOGIC_DIR)/libVpll_logic.a $(LOGIC_DIR)/libverilated.a -pthread

$(LOGIC_DIR)/libVpll_logic.a: $(LOGIC_SV)
	@test -n "$(LOGIC_SV)" || { echo "make: no SystemVerilog in rtl/ for the model's logic" >&2; exit 1; }
	rm -rf $(LOGIC_DIR)
	@mkdir -p build
	verilator --cc --top-module pll_logic -Mdir $(LOGIC_DIR) $(LOGIC_SV)
	$(MAKE) -C $(LOGIC_DIR) -f Vpll_logic.mk OPT_FAST=-O2 CXX=$(CXX)

build/obj_model/%.o: model/%.cpp $(MODEL_HEADERS) $(LOGIC_DIR)/libVpll_logic.a
	@mkdir -p build/obj_model
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

$(BIN)/model: build/obj_model/main.o $(MODEL_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LIBS)

$(BIN)/model_test: tests/model_test.cpp tests/check.hpp $(MODEL_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(MODEL_FLAGS) -o $@ $< $(MODEL_OBJECTS) $(LOGIC_LIBS)

$(BIN)/noise_test: tests/noise_test.cpp tests/check.hpp $(MODEL_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(MODEL_FLAGS) -o $@ $< $(MODEL_OBJECTS) $(LOGIC_LIBS)

# logic bench cases on the Verilated logic inside the loop model
all: $(BIN)/logic_bench

$(BIN)/logic_bench: build/obj_model/logic_bench.o $(MODEL_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LOGIC_LIBS)

# CPU time of a cold start and of a 100-cycle phase step on the nominal set (a
# benchmark, not a test: the step runs against a trace that never corrects, only for its time)
bench-model: $(BIN)/model
	@mkdir -p build/bench-model
	awk 'BEGIN { print "cycle ref_edge_ns error_ps"; for (k = 0; k < 108; k++) print k, 20 + 4 * k - (k >= 8 ? 0.15 : 0), (k >= 8 ? 150 : 0) }' > build/bench-model/flat_trace.txt
	/usr/bin/time -f "model analyse: %U s user, %S s system" $(BIN)/model analyse tests/cases/model_nominal.params
	$(BIN)/model pick tests/cases/model_nominal.params
	/usr/bin/time -f "model step: %U s user, %S s system" $(BIN)/model step tests/cases/model_nominal.params \
	    --band 15 --vctrl 0.65 --pump-on-s 21e-9 --step-ref-s 51.85e-9 --lead-ps 150 --cycles 100 --trace build/bench-model/flat_trace.txt

signoff: all
	$(SIGNOFF) run signoff/pll.toml

.PHONY: all test bank-png loop loop-long bench plots signoff bench-model crossings
