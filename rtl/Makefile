# ----------------------------------------------------------------------------------------------------
# Makefile  Logic lint, d_cosim library and its smoke deck
# ----------------------------------------------------------------------------------------------------
RTL       := $(CURDIR)
ROOT      := $(abspath $(RTL)/..)
BUILD     ?= $(ROOT)/build/logic
VERILATOR ?= verilator
NGSPICE   ?= ngspice
SLOT      ?= python3 $(ROOT)/model/slots.py --

RTL_MODS := reset_sync sync2 code_step regs loop_fsm lock_det slave_update strobe_ctrl
RTL_SRC  := $(addprefix $(RTL)/,$(addsuffix .sv,$(RTL_MODS)))
WRAP_SRC := $(RTL)/strobe_cosim.sv

.PHONY: all lint cosim cosim-smoke clean

all: lint cosim-smoke

$(BUILD):
	mkdir -p $@

lint:
	$(VERILATOR) --lint-only -Wall --top-module strobe_cosim $(WRAP_SRC) $(RTL_SRC)

cosim: $(BUILD)/strobe_cosim.so

# vlnggen names its library after the first *.v argument, so .sv sources give ".so"
$(BUILD)/strobe_cosim.so: $(WRAP_SRC) $(RTL_SRC) | $(BUILD)
	cd $(BUILD) && rm -f .so strobe_cosim.so && \
	  $(NGSPICE) vlnggen -- --top-module strobe_cosim $(WRAP_SRC) $(RTL_SRC) > vlnggen.log 2>&1 && \
	  test -f .so && mv .so strobe_cosim.so || { tail -30 vlnggen.log; exit 1; }

cosim-smoke: $(BUILD)/strobe_cosim.so
	cd $(BUILD) && $(SLOT) $(NGSPICE) -b $(ROOT)/benches/behav/cosim_smoke.sp > cosim_smoke.log 2>&1; \
	  sed -n '/^n_reset = /,/^cosim_smoke:/p' cosim_smoke.log; grep -q '^cosim_smoke: PASS' cosim_smoke.log

clean:
	rm -rf $(BUILD)/_obj_dir $(BUILD)/strobe_cosim.so $(BUILD)/*.log
