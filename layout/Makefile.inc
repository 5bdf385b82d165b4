# ----------------------------------------------------------------------------------------------------
# Makefile.inc  make layout: drawn master and slave under build/layout
# ----------------------------------------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),$(PYTHON))
DRAWN := master slave

.PHONY: layout layout-png
PEX := $(patsubst %,build/netlist/%_pex.sp,$(DRAWN))
layout: $(PEX)

# The strobe benches simulate Magic's extraction with parallel devices merged. A layout that does not
# match its schematic (a layout fault) gets none, so the strobe configuration fails on it.
$(PEX): build/netlist/%_pex.sp: layout/%.tcl layout/tuned.tcl layout/extblock.py layout/merge.py \
    build/netlist/%_drawn.sp signoff/%.toml
	mkdir -p build/layout
	rm -f build/layout/$*.gds build/extracted/$*.spice $@
	# Magic exits 0 after a Tcl error, so its log and the GDS are checked.
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	if grep -qi "error" build/layout/$*.log || [ ! -s build/layout/$*.gds ]; then
	  grep -i -B2 -A2 "error" build/layout/$*.log; echo "layout: $* not drawn"; exit 1
	fi
	$(KLAYOUT_PY) layout/extblock.py build/layout/$*.gds
	if signoff extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1; then
	  cp build/extracted/$*.spice build/layout/$*_flat.spice
	  $(PYTHON) layout/merge.py $* build/layout/$*_flat.spice $@
	else
	  cat build/layout/$*.extract.log; echo "layout: $* does not match its schematic; no extracted netlist"
	fi

# the schematic a drawn block is matched against: no cw_* wire loads, 0 V links joined
$(patsubst %,build/netlist/%_drawn.sp,$(DRAWN)): build/netlist/%_drawn.sp: build/netlist/%.sp layout/drawn.py
	$(PYTHON) layout/drawn.py $* $< $@

layout-png: layout
	for b in $(DRAWN); do $(KLAYOUT_PY) layout/png.py build/layout/$$b.gds layout/$$b.png 600; done
