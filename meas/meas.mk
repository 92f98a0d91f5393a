# ============================================================================
# meas.mk : build and test rules for helvo_meas
# ============================================================================

MEAS_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
MEAS_LIB      := meas/wave.cpp meas/measure.cpp meas/dco.cpp meas/divider.cpp meas/noise.cpp meas/pfd.cpp meas/mismatch.cpp meas/fbdiv.cpp meas/stop.cpp \
                 meas/cli.cpp
MEAS_HEADERS  := meas/helvo_meas.hpp
MEAS_CASES    := tests/cases/meas

.PHONY: meas meas-test

meas: build/bin/helvo_meas

meas-test: build/bin/helvo_meas_test build/bin/helvo_meas
	build/bin/helvo_meas_test $(MEAS_CASES) build/bin/helvo_meas

build/bin/helvo_meas: $(MEAS_LIB) meas/main.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MEAS_CXXFLAGS) -o $@ $(MEAS_LIB) meas/main.cpp

build/bin/helvo_meas_test: $(MEAS_LIB) meas/tests.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MEAS_CXXFLAGS) -o $@ $(MEAS_LIB) meas/tests.cpp
