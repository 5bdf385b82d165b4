# ----------------------------------------------------------------------------------------------------
# Makefile.inc  make behav: the loop script on behavioural blocks
# ----------------------------------------------------------------------------------------------------
BEHAV := build/behav
behav: logic
	rm -rf $(BEHAV) && mkdir -p $(BEHAV)
	M=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
	# the top's capture-flop loads are PSP devices, loaded by the kit's spiceinit
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BEHAV)/
	printf '* typical corner for the behavioural loop\n.lib %s/cornerMOSlv.lib mos_tt\n.lib %s/cornerCAP.lib cap_typ\n.temp 25\n.param vdd=1.2\n' $$M $$M > $(BEHAV)/header.spice
	printf '* behavioural blocks\n.include "%s"\n' $(CURDIR)/benches/behav/blocks.sp > $(BEHAV)/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/$(BEHAV)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(BEHAV)/cells.spice \
	SIGNOFF_VDD=1.2 SIGNOFF_DIR=$(CURDIR)/$(BEHAV) $(PYTHON) benches/loop.py | tee $(BEHAV)/figures.txt
	$(PYTHON) benches/behav/check.py $(BEHAV)/figures.txt
