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
