# ============================================================================
# Makefile : Helvo build, tests, sign-off and plots
# ============================================================================
SHELL    := /bin/bash
BUILD    := build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF  := signoff
CONFIG   := signoff/helvo.toml
# One bench run a core. The divider, DCO and loop benches run two or three
# ngspice jobs of their own for part of their time.
JOBS     ?= $(shell nproc)

.PHONY: all setup test check signoff pending loop-tt dco-tt divider-tt plots clean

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

divider-tt: all
	$(SIGNOFF) sim $(CONFIG) divider --corner tt

# ---------------------------------------------------------------- plots
plots:
	bash scripts/plots.sh

clean:
	rm -rf $(BUILD)
