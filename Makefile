# ============================================================================
# Makefile : Helvo build, tests, sign-off and plots
# ============================================================================
SHELL    := /bin/bash
BUILD    := build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF  := signoff
CONFIG   := signoff/helvo.toml
RING     := signoff/dco_ring.toml
PYTHON_EXE ?= $(error PYTHON_EXE is not set: it names the Python that has the klayout module)
CORNER   ?= tt
# One bench run a core, four at most: eight copies of one DC sweep on eight
# cores each took 1.47 times the CPU time of one alone, six 1.26 times, and
# CI's budget is CPU time. The divider, DCO and loop benches run two or
# three ngspice jobs of their own for part of their time.
JOBS     ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all setup test check signoff pending flow flow-reset loop-tt loop-fine loop-full dco-tt dco-sweep phases-steps divider-tt divider-sweep mismatch ripple pfd-char fbdiv-sweep crossings sim ring-layout ring-png plots clean

all: meas cosim model

include meas/meas.mk
include rtl/rtl.mk
include model/model.mk

# ---------------------------------------------------------------- set-up
setup:
	bash scripts/setup.sh

# ---------------------------------------------------------------- tests and sign-off
test: meas-test model-test rtl-check

signoff: all ring-layout
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	$(SIGNOFF) run -j $(JOBS) $(RING)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: all test ring-layout
	$(MAKE) --no-print-directory pending
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	$(SIGNOFF) run -j $(JOBS) $(RING)

# ---------------------------------------------------------------- logic flow
# The logic through the kit's stock OpenROAD flow into build/flow, on its own
# configuration. It takes about 22 CPU-minutes and stays out of CI.
FLOW_CONFIG := benches/flow.toml
flow: all
	$(SIGNOFF) sim $(FLOW_CONFIG) flow || bash scripts/bench_ran.sh flow helvo-flow

# The reset test on the routed netlist of the last flow run, with the kit's
# functional cell models. It takes a few CPU-seconds and is not in CI.
flow-reset:
	LOGIC_NETLIST=$(CURDIR)/$(BUILD)/flow/results/sky130hd/helvo_ctrl/base/6_final.v \
	    SIGNOFF_DIR=$(CURDIR)/$(BUILD)/flow/signoff/reset bash benches/logic_reset.sh

# ---------------------------------------------------------------- single benches at tt
# signoff sim fails while any row of the bench is open, so these targets fail
# only where a run of the bench stopped before its end.
loop-tt: all ring-layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt || bash scripts/bench_ran.sh loop

# The loop bench with its transistor decks at a 9.1 ps step, to check the
# limit cycle against CI's 27.3 ps. It takes about three times CI's run.
loop-fine: all ring-layout
	LOOP_TMAX=9.1p $(SIGNOFF) sim $(CONFIG) loop --corner tt || bash scripts/bench_ran.sh loop

# The whole loop core on transistors from the preset error to a settled lock,
# outside CI because it takes 25 to 40 minutes a corner.
loop-full: all ring-layout
	LOOP_MODE=full $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

dco-tt: all ring-layout
	$(SIGNOFF) sim $(CONFIG) dco --corner tt || bash scripts/bench_ran.sh dco

# Transient of every band and coarse end code at tt and 125 C, on the header
# and netlist of a fresh dco-tt run. It takes hours and stays out of CI.
dco-sweep: dco-tt
	bash benches/dco/sweep.sh $(BUILD)/signoff/helvo.sim.dco/spec/dco/tt_temp_125 $(BUILD)/dco_sweep

# The phases bench over its 20 mismatch samples with the full DAC table of
# each sample, which alone gives the coarse steps over the mismatch run. It
# took 75 CPU-minutes on eight cores and stays out of CI.
phases-steps: all ring-layout
	PHASES_STEPS=full $(SIGNOFF) sim $(CONFIG) phases --corner tt

divider-tt: all ring-layout
	$(SIGNOFF) sim $(CONFIG) divider --corner tt

# Every ratio and fallback ratio, with each level change at a set time so
# that the changes fall at every phase of the output cycle. It stays out of
# CI. Its six shares took 15 to 21 CPU-minutes each at tt and ff with the
# machine shared, so it needs its three shares at a time (DIVIDER_JOBS) to
# end within the bench's 45 minutes.
divider-sweep: all ring-layout
	DIVIDER_SEQUENCE=benches/divider/sequence.txt DIVIDER_DRIVE=schedule $(SIGNOFF) sim $(CONFIG) divider --corner $(CORNER)

# The rotating divider against the fallback over the 20 mismatch samples at
# tt, on its own configuration. A sample takes about 78 CPU-minutes, so the
# run stays out of CI.
MISMATCH := benches/mismatch.toml

mismatch: all ring-layout
	$(SIGNOFF) sim -j $(JOBS) $(MISMATCH) mismatch --corner tt

# The supply ripple on the DCO at tt, ss and ff, on its own configuration. Its
# row is a stretch row and its runs stay out of CI.
RIPPLE := benches/ripple.toml

ripple: all ring-layout
	$(SIGNOFF) sim -j 3 $(RIPPLE) ripple --corner tt,ss,ff || bash scripts/bench_ran.sh ripple helvo-ripple

# ---------------------------------------------------------------- sweeps outside CI
# Characterisation benches with no row, on their own configuration. The
# results are recorded in the design notes.
SWEEPS := benches/sweeps.toml

pfd-char: all ring-layout
	for corner in tt ss ff; do $(SIGNOFF) sim $(SWEEPS) pfd --corner $$corner || exit 1; done

fbdiv-sweep: all ring-layout
	for corner in tt ss ff; do $(SIGNOFF) sim $(SWEEPS) fbdiv_sweep --corner $$corner || exit 1; done

# Each block's shortest bench at the crossed corners, cheapest first. The
# DCO bench skips ss_cold, which its -40 C run at the locked ss corner
# already covers. The feedback divider's first-edge bench runs, and its
# sweep is left out, because it takes 18 CPU-minutes a corner. A failed run
# is reported and the others go on.
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot ss_low_rc ff_high_rc
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),pfd:$(corner) fbdiv:$(corner)) \
                    $(foreach corner,$(filter-out ss_cold,$(CROSSING_CORNERS)),dco:$(corner)) \
                    $(foreach corner,$(CROSSING_CORNERS),divider:$(corner) loop:$(corner))

crossings: all ring-layout
	@failed=""; \
	for item in $(CROSSING_RUNS); do \
	    bench=$${item%%:*}; corner=$${item#*:}; \
	    $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner || failed="$$failed $$item"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed runs:$$failed"; exit 1; fi

# Any bench at any corner of the main or crossing configurations, for
# example make sim BENCH=dco CORNER=ss_low_rc.
BENCH ?= dco

sim: all ring-layout
	$(SIGNOFF) sim $(CROSSINGS) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- layout
PYTHON_EXE ?= python3

ring-layout:
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/helvo_ring.py $(BUILD)/gds/helvo_ring.gds

ring-png: ring-layout
	$(PYTHON_EXE) layout/ring_png.py $(BUILD)/gds/helvo_ring.gds doc/img/helvo_ring.png

# ---------------------------------------------------------------- plots
plots:
	bash scripts/plots.sh

clean:
	rm -rf $(BUILD)
