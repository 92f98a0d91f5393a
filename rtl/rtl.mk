# ============================================================================
# rtl.mk : loop logic co-simulation and checks
# ============================================================================

RTL_SOURCES := rtl/helvo_ctrl.sv rtl/helvo_ctrl_cosim.sv
COSIM_DIR   := build/cosim
RTL_TMP     := build/rtl
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: cosim rtl-check

# ---------------------------------------------------------------- d_cosim library
# A preset build goes into its own folder, for example
#   rtl/build_cosim.sh build/cosim_b3c40 -GPRESET_BAND=3 -GPRESET_COARSE=40
cosim: $(COSIM_DIR)/helvo_ctrl_cosim.so

$(COSIM_DIR)/helvo_ctrl_cosim.so: $(RTL_SOURCES) rtl/build_cosim.sh
	rtl/build_cosim.sh $(COSIM_DIR)

# ---------------------------------------------------------------- elaboration and mapping
# The mapped netlist must hold no latch, generic or from the kit (dlx*, dlr*).
rtl-check: $(RTL_SOURCES)
	@test -f $(RTL_LIBERTY) || { echo "rtl-check: missing $(RTL_LIBERTY)" >&2; exit 1; }
	mkdir -p $(RTL_TMP)
	verilator --lint-only -Wno-UNUSEDSIGNAL --top-module helvo_ctrl_cosim $(RTL_SOURCES)
	iverilog -g2012 -o $(RTL_TMP)/helvo_ctrl.vvp -s helvo_ctrl_cosim $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -p "read_slang rtl/helvo_ctrl.sv; synth -top helvo_ctrl; \
	    dfflibmap -liberty $(RTL_LIBERTY); abc -liberty $(RTL_LIBERTY); opt_clean; \
	    select -assert-none t:\$$*latch* t:\$$dlatch* t:\$$sr* t:*__dlx* t:*__dlr*; \
	    tee -q -o $(RTL_TMP)/helvo_ctrl.stat stat -liberty $(RTL_LIBERTY)"
	@grep -E 'cells$$|Chip area' $(RTL_TMP)/helvo_ctrl.stat
