# ----------------------------------------------------------------------------------------------------
# Makefile  Ennea-Strobe build, benches and tests
# ----------------------------------------------------------------------------------------------------
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a writable ~/.xschem; give it one inside build/ so that an empty or read-only HOME serves.
XHOME := $(CURDIR)/build/home
# one ngspice run a core across the machine (model/slots.py)
SLOT := $(PYTHON) $(CURDIR)/model/slots.py --

BLOCKS := rx master slave pd div4 obuf dqe
LEAVES := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
BLOCK_NETLISTS := $(patsubst %,build/netlist/%.sp,$(BLOCKS))

.PHONY: all deps netlists logic loop test unit smoke signoff pending clean behav logic-bench tables
include benches/behav/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc
# everything the benches simulate: leaf and block netlists, the logic, the drawn and extracted lines
all: netlists logic layout

# ---- packages the project imports ----
COCOTB_VERSION := 2.1.0
deps:
	for tool in ngspice xschem verilator iverilog magic netgen klayout signoff; do
	  command -v $$tool >/dev/null || { echo "deps: $$tool is not installed"; exit 1; }
	done
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install -q numpy
	$(PYTHON) -c 'import cocotb, sys; sys.exit(cocotb.__version__ != "$(COCOTB_VERSION)")' 2>/dev/null \
	  || $(PYTHON) -m pip install -q cocotb==$(COCOTB_VERSION)

netlists: $(LEAVES) $(BLOCK_NETLISTS)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(XHOME)/.xschem
	rm -f $@
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

build/netlist/%.sp: $(LEAVES) $(wildcard netlist/*.sp) netlist/assemble.py
	$(PYTHON) netlist/assemble.py $* $@

# the logic as a library for d_cosim (rtl/Makefile builds it through ngspice's vlnggen)
logic:
	$(MAKE) -C rtl cosim

# The main job: the closed loop on transistors at the typical corner.
loop: deps all
	signoff sim signoff/strobe.toml loop --corner tt

# The loop bench's carry runs alone, at the corner table's lock code. signoff sim reports the loop's
# other rows unmeasured and exits 1, so the carry figures themselves are checked.
.PHONY: carry
carry: all
	run=build/benches/carry-$(CORNER)
	rm -rf $$run && mkdir -p build/benches
	LOOP_ONLY=carry signoff sim signoff/strobe.toml loop --corner $(CORNER) --out $$run > $$run.log 2>&1 || true
	figures=$$run/spec/loop/$(CORNER)/command.log
	for k in carry_glitch_ps carry_in_flight_ps carry_guard_cycles carry_master_ps; do
	  grep -q "^$$k = " $$figures 2>/dev/null || { tail -5 $$run.log; echo "carry: no $$k at $(CORNER)"; exit 1; }
	done
	grep '^carry_' $$figures

# model tables at tt, slow and fast from the model bench, committed under model/tables/
# A missed row stops signoff sim with exit 1 after the bench wrote its table: every corner's table is
# copied, and the target fails at the end.
tables: all
	missed=0
	for c in tt slow fast; do
	  signoff sim signoff/strobe.toml model --corner $$c --out build/tables/$$c -j 2 || missed=1
	  cp build/tables/$$c/spec/model/$$c/table.json model/tables/$$c.json
	done
	exit $$missed

# ---- datasheet plots (matplotlib, outside CI) ----
.PHONY: plots
plots: logic
	python3 -m model.relockfig doc/relock.png

# ---- line, duty and match benches at one corner (CORNER = tt, slow or fast) ----
.PHONY: line duty match
line duty match: all
	signoff sim signoff/strobe.toml $@ --corner $(CORNER) --out build/benches/$@-$(CORNER)

# the 200 MHz span ratio D(48) * 48 over D(368) * 368; no row reads it, so it stays out of CI
.PHONY: dn-ratio
dn-ratio: all
	signoff sim benches/dn_ratio.toml dn_ratio --corner $(CORNER) --out build/benches/dn-ratio-$(CORNER)

# ---- block benches (CORNER = tt, slow or fast) ----
# pd and pd_chain are signoff benches; rx, obuf and div4 are plain decks run under a corner header.
.PHONY: blocks blocks-plain pd-check pd-chain rx-check obuf-check div4-check reg-check
CORNER ?= tt
CORNER_tt   := mos_tt res_typ cap_typ 25 1.2
CORNER_slow := mos_ss res_wcs cap_wcs 125 1.14
CORNER_fast := mos_ff res_bcs cap_bcs -40 1.26
CORNER_slow_cold := mos_ss res_wcs cap_wcs -40 1.14
CORNER_fast_hot  := mos_ff res_bcs cap_bcs 125 1.26
# crossings, run once outside CI
CORNER_ff_low_hot := mos_ff res_bcs cap_bcs 125 1.14
CORNER_ss_bcs     := mos_ss res_bcs cap_bcs 125 1.14
CORNER_ff_wcs     := mos_ff res_wcs cap_wcs -40 1.26
CORNER_sf         := mos_sf res_typ cap_typ 25 1.2
CORNER_fs         := mos_fs res_typ cap_typ 25 1.2
CELLS_rx    := rx div4
CELLS_obuf  := rx obuf
CELLS_div4  := rx div4
CELLS_reg   := master_pex

blocks: pd-check pd-chain blocks-plain

blocks-plain: rx-check obuf-check div4-check

pd-check: all
	signoff sim signoff/strobe.toml pd --corner $(CORNER) --out build/blocks/$@-$(CORNER)

pd-chain: all
	signoff sim signoff/strobe.toml pd_chain --corner $(CORNER) --out build/blocks/$@-$(CORNER)

# the code register on the drawn master's extracted lines
reg-check: build/netlist/master_pex.sp
rx-check obuf-check div4-check reg-check: netlists
	run=build/blocks/$@-$(CORNER)
	mkdir -p $$run
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/
	set -- $(CORNER_$(CORNER))
	{ echo "$@ at $(CORNER)"
	  echo ".lib cornerMOSlv.lib $$1"; echo ".lib cornerRES.lib $$2"; echo ".lib cornerCAP.lib $$3"
	  echo ".temp $$4"; echo ".param vdd=$$5"
	  for c in $(CELLS_$(subst -check,,$@)); do echo ".include $(CURDIR)/build/netlist/$$c.sp"; done
	  tail -n +2 benches/$(subst -check,_check,$@).sp; } > $$run/run.sp
	start=$$(date +%s)
	(cd $$run && $(SLOT) ngspice -b run.sp > run.log 2>&1) || { tail -20 $$run/run.log; exit 1; }
	echo "wall_s = $$(( $$(date +%s) - start ))" >> $$run/run.log
	if grep -qiE '^error|failed' $$run/run.log; then grep -iE '^error|failed' $$run/run.log; exit 1; fi
	grep -E '^[a-z0-9_]+ = ' $$run/run.log

# the detector bench's test reads build/netlist/; the model's tests import cocotb
unit: deps netlists
	$(PYTHON) -m unittest discover -s tests -v

# the logic bench alone: cocotb cases around the line model and the Icarus reset test
logic-bench:
	$(PYTHON) benches/logic/run.py

# Verilator lint and the d_cosim smoke deck
smoke:
	$(MAKE) -C rtl all

# Every configuration runs at once, the drawn blocks' three corners at a time. strobe's faults share its
# cores three ways, so it is given 12, and each fault runs its three corners at once; the slots keep
# ngspice to one run a core, the loop's first. Each log is printed whole once all have ended.
signoff: all
	mkdir -p build
	names=(); pids=()
	for c in signoff/*.toml; do
	  case $$c in *.limits.toml) continue;; esac
	  name=$$(basename $$c .toml)
	  case $$name in master|slave) jobs="-j 3";; *) jobs="-j 12";; esac
	  signoff run $$c $$jobs > build/signoff-$$name.log 2>&1 & pids+=($$!); names+=($$name)
	done
	status=0
	for k in $${!pids[@]}; do
	  wait $${pids[$$k]} || status=1
	done
	for name in $${names[@]}; do
	  echo "---- signoff run signoff/$$name.toml (build/signoff-$$name.log) ----"
	  cat build/signoff-$$name.log
	done
	exit $$status

pending:
	echo "---- signoff/pending: every row, cell and fault not yet met or built ----"
	cat signoff/pending

# The short checks run beside signoff run, whose benches start first, and yield the cores to it (nice);
# both must pass.
.PHONY: checks
checks: unit smoke behav blocks-plain

test: deps all
	mkdir -p build
	start=$$(date +%s)
	nice -n 10 $(MAKE) --no-print-directory checks > build/checks.log 2>&1 & checks=$$!
	status=0
	$(MAKE) --no-print-directory signoff || status=1
	if wait $$checks; then echo "checks passed"; else echo "checks FAILED"; status=1; fi
	echo "---- unit tests, lint, smoke, behavioural loop and block decks (build/checks.log) ----"
	cat build/checks.log
	echo "test wall time: $$(( $$(date +%s) - start )) s"
	$(MAKE) --no-print-directory pending
	exit $$status

clean:
	rm -rf build
