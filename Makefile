# duiforwardclock build, tests and benches
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BIN := build/bin
CORNER ?= tt
SIGNOFF := signoff

all: $(BIN)/loopmeas $(BIN)/bandmeas

$(BIN)/loopmeas: tools/loopmeas.cpp tools/loopmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/bandmeas: tools/bandmeas.cpp tools/bandmeas.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(BIN)/%_test: tests/%_test.cpp tools/%.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: all $(BIN)/loopmeas_test $(BIN)/bandmeas_test
	tests/run

# the transistor loop at one corner
loop: all
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER) --out build/sim/loop-$(CORNER) -j 1

# one block bench at one corner: make bench BENCH=cp CORNER=slow
bench: all
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER) -j 1

signoff: all
	$(SIGNOFF) run signoff/pll.toml

.PHONY: all test loop bench signoff
