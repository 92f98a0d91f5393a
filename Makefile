# ============================================================================
# Makefile : Helvo build, tests, sign-off and plots
# ============================================================================
SHELL    := /bin/bash
BUILD    := build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF  := signoff
CONFIG   := signoff/helvo.toml
# Twelve bench runs at once on eight cores: the loop and DCO runs are the
# longest, and starting all of them together ends CI soonest.
JOBS     ?= 12

.PHONY: all setup test check signoff pending loop-tt dco-tt dco-sweep divider-tt plots clean

all: meas cosim

include meas/meas.mk
include rtl/rtl.mk

# ---------------------------------------------------------------- set-up
setup:
	bash scripts/setup.sh

# ---------------------------------------------------------------- tests and sign-off
test: meas-test

signoff: all
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: all test
	$(MAKE) --no-print-directory pending
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# ---------------------------------------------------------------- single benches at tt
loop-tt: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

dco-tt: all
	$(SIGNOFF) sim $(CONFIG) dco --corner tt

# Transient of every band and coarse end code at tt and 125 C, on the header
# and netlist of a fresh dco-tt run. It takes hours and stays out of CI.
dco-sweep: dco-tt
	bash benches/dco/sweep.sh $(BUILD)/signoff/helvo.sim.dco/spec/dco/tt_temp_125 $(BUILD)/dco_sweep

divider-tt: all
	$(SIGNOFF) sim $(CONFIG) divider --corner tt

# ---------------------------------------------------------------- plots
plots:
	bash scripts/plots.sh

clean:
	rm -rf $(BUILD)
