# ----------------------------------------------------------------------------------------------------
# Makefile.inc  make layout: drawn master and slave under build/layout
# ----------------------------------------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),$(PYTHON))
DRAWN := master slave

.PHONY: layout layout-png
layout: $(patsubst %,build/netlist/%_drawn.sp,$(DRAWN))
	mkdir -p build/layout
	for b in $(DRAWN); do
	  rm -f build/layout/$$b.gds
	  # Magic exits 0 after a Tcl error, so its log and the GDS are checked.
	  $(MAGIC) layout/$$b.tcl < /dev/null > build/layout/$$b.log 2>&1
	  if grep -qi "error" build/layout/$$b.log || [ ! -s build/layout/$$b.gds ]; then
	    grep -i -B2 -A2 "error" build/layout/$$b.log; echo "layout: $$b not drawn"; exit 1
	  fi
	  $(KLAYOUT_PY) layout/extblock.py build/layout/$$b.gds
	done

# the schematic a drawn block is matched against: no cw_* wire loads, 0 V links joined
build/netlist/%_drawn.sp: build/netlist/%.sp layout/drawn.py
	$(PYTHON) layout/drawn.py $* $< $@

layout-png: layout
	for b in $(DRAWN); do $(KLAYOUT_PY) layout/png.py build/layout/$$b.gds layout/$$b.png 600; done
