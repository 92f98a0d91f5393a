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

.PHONY: all setup test check signoff pending loop-tt loop-full dco-tt divider-tt plots clean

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

# The whole loop core on transistors from the preset error to a settled lock,
# outside CI because it takes 25 to 40 minutes a corner.
CORNER ?= tt
loop-full: all
	LOOP_MODE=full $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

dco-tt: all
	$(SIGNOFF) sim $(CONFIG) dco --corner tt

divider-tt: all
	$(SIGNOFF) sim $(CONFIG) divider --corner tt

# ---------------------------------------------------------------- plots
plots:
	bash scripts/plots.sh

clean:
	rm -rf $(BUILD)
