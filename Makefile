# Ennea-Strobe: build and test. Needs PDK_ROOT (the kit's root, holding ihp-sg13g2) in the environment.
#   make netlists   xschem leaf cells -> build/xschem/*.spice; blocks -> build/netlist/BLOCK.sp
#   make logic      the logic as a Verilator library for ngspice's d_cosim -> build/logic/strobe_cosim.so
#   make loop       the main job: the closed loop at the typical corner, printing its figures
#   make behav      the loop bench's script on behavioural stand-ins of the blocks (a check of the glue)
#   make test       everything CI runs: unit tests of the project's measurements, the logic smoke test,
#                   `signoff run` on every configuration in signoff/, then signoff/pending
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

BLOCKS := rx master slave pd div4 obuf dqe
LEAVES := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
BLOCK_NETLISTS := $(patsubst %,build/netlist/%.sp,$(BLOCKS))

.PHONY: all netlists logic loop test unit smoke signoff pending clean behav logic-bench tables
include benches/behav/Makefile.inc
all: netlists logic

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
loop: netlists logic
	signoff sim signoff/strobe.toml loop --corner tt

# model tables at tt, slow and fast from the model bench, committed under model/tables/
tables: netlists
	for c in tt slow fast; do
	  signoff sim signoff/strobe.toml model --corner $$c --out build/tables/$$c -j 2
	  cp build/tables/$$c/spec/model/$$c/table.json model/tables/$$c.json
	done

unit:
	$(PYTHON) -m unittest discover -s tests -v

# the logic bench alone: cocotb cases around the line model and the Icarus reset test
logic-bench:
	$(PYTHON) benches/logic/run.py

# Verilator lint and the d_cosim smoke deck
smoke:
	$(MAKE) -C rtl all

signoff: netlists logic
	status=0
	for c in signoff/*.toml; do
	  case $$c in *.limits.toml) continue;; esac
	  signoff run $$c || status=1
	done
	exit $$status

pending:
	echo "---- signoff/pending: every row, cell and fault not yet met or built ----"
	cat signoff/pending

test: unit smoke behav signoff pending

clean:
	rm -rf build
