# ============================================================================
# model.mk : loop model around the Verilated logic
# ============================================================================

MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
MODEL_VDIR     := build/model/verilated
MODEL_VROOT    := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_VFLAGS   ?=
MODEL_LIB      := model/params.cpp model/loop.cpp model/noise.cpp
MODEL_HEADERS  := model/loop_model.hpp model/noise.hpp
MODEL_PARAMS   := tests/cases/model/tt.params
MODEL_INCLUDES := -isystem $(MODEL_VDIR) -isystem $(MODEL_VROOT)/include -isystem $(MODEL_VROOT)/include/vltstd
MODEL_LINK     := $(MODEL_VDIR)/Vhelvo_ctrl__ALL.a $(MODEL_VDIR)/libverilated.a -pthread

.PHONY: model model-test model-run

model: build/bin/helvo_model

model-test: build/bin/helvo_model_test build/bin/helvo_model
	build/bin/helvo_model_test tests/cases/model build/bin/helvo_model

model-run: build/bin/helvo_model
	build/bin/helvo_model $(MODEL_PARAMS)

# ---------------------------------------------------------------- Verilated logic
$(MODEL_VDIR)/Vhelvo_ctrl__ALL.a: rtl/helvo_ctrl.sv
	@test -n "$(MODEL_VROOT)" || { echo "model: verilator not found" >&2; exit 1; }
	rm -rf $(MODEL_VDIR)
	mkdir -p $(MODEL_VDIR)
	verilator --cc --build -j 2 -Wno-fatal -Werror-USERFATAL -Wno-UNUSEDSIGNAL --top-module helvo_ctrl \
	    -Mdir $(MODEL_VDIR) $(MODEL_VFLAGS) rtl/helvo_ctrl.sv >/dev/null

# ---------------------------------------------------------------- model and tests
build/bin/helvo_model: $(MODEL_LIB) model/main.cpp $(MODEL_HEADERS) $(MODEL_VDIR)/Vhelvo_ctrl__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -o $@ $(MODEL_LIB) model/main.cpp $(MODEL_LINK)

build/bin/helvo_model_test: $(MODEL_LIB) model/tests.cpp $(MODEL_HEADERS) $(MODEL_VDIR)/Vhelvo_ctrl__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -o $@ $(MODEL_LIB) model/tests.cpp $(MODEL_LINK)
