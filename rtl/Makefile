# Ennea-Strobe logic: lint, closed-loop smoke test (Icarus), d_cosim library (Verilator through
# ngspice's vlnggen) and its ngspice smoke deck. Run from the repository root as make -C rtl <target>.
#
#   make -C rtl smoke        behavioural closed loop in Icarus: PASS/FAIL per case, non-zero exit on a failure
#   make -C rtl lint         Verilator -Wall on the RTL and the wrapper
#   make -C rtl cosim        build/logic/strobe_cosim.so for d_cosim
#   make -C rtl cosim-smoke  benches/behav/cosim_smoke.sp on that library (prints cosim_smoke: PASS)
#
# By hand, the library is:  cd build/logic && ngspice vlnggen -- --top-module strobe_cosim \
#   ../../rtl/strobe_cosim.sv ../../rtl/strobe_ctrl.sv ... (RTL_SRC below)
# vlnggen names its output after the first *.v argument; with *.sv sources it writes ".so"
# (and "_obj_dir"), which is renamed strobe_cosim.so here.

RTL     := $(CURDIR)
ROOT    := $(abspath $(RTL)/..)
BUILD   ?= $(ROOT)/build/logic
IVERILOG ?= iverilog
VVP     ?= vvp
VERILATOR ?= verilator
NGSPICE ?= ngspice

# leaf modules first, top last
RTL_MODS := reset_sync sync2 code_step regs loop_fsm lock_det strobe_ctrl
RTL_SRC  := $(addprefix $(RTL)/,$(addsuffix .sv,$(RTL_MODS)))
WRAP_SRC := $(RTL)/strobe_cosim.sv
TB_SRC   := $(RTL)/tb/strobe_tb.sv

.PHONY: all smoke lint cosim cosim-smoke clean

all: lint smoke cosim-smoke

$(BUILD):
	mkdir -p $@

smoke: | $(BUILD)
	$(IVERILOG) -g2012 -o $(BUILD)/strobe_tb.vvp -s strobe_tb $(TB_SRC) $(WRAP_SRC) $(RTL_SRC)
	cd $(BUILD) && $(VVP) -n strobe_tb.vvp > strobe_tb.log 2>&1; rc=$$?; cat $(BUILD)/strobe_tb.log; exit $$rc

lint:
	$(VERILATOR) --lint-only -Wall --top-module strobe_cosim $(WRAP_SRC) $(RTL_SRC)

cosim: $(BUILD)/strobe_cosim.so

$(BUILD)/strobe_cosim.so: $(WRAP_SRC) $(RTL_SRC) | $(BUILD)
	cd $(BUILD) && rm -f .so strobe_cosim.so && \
	  $(NGSPICE) vlnggen -- --top-module strobe_cosim $(WRAP_SRC) $(RTL_SRC) > vlnggen.log 2>&1 && \
	  test -f .so && mv .so strobe_cosim.so || { tail -30 vlnggen.log; exit 1; }

cosim-smoke: $(BUILD)/strobe_cosim.so
	cd $(BUILD) && $(NGSPICE) -b $(ROOT)/benches/behav/cosim_smoke.sp > cosim_smoke.log 2>&1; \
	  sed -n '/^n_reset = /,/^cosim_smoke:/p' cosim_smoke.log; grep -q '^cosim_smoke: PASS' cosim_smoke.log

clean:
	rm -rf $(BUILD)/_obj_dir $(BUILD)/strobe_cosim.so $(BUILD)/strobe_tb.vvp $(BUILD)/*.log
