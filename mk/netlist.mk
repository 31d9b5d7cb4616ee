# Schematic netlists of the xschem leaf cells

XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlist
netlist: build/cells/ota_k.spice

# xschem can exit 0 with no netlist, or with a missing symbol: the .subckt line and
# every device are checked, so that a broken netlist never reaches a bench.
build/cells/ota_k.spice: cells/ota_k/ota_k.sch cells/ota_k/ota_k.sym cells/ota_k/ota_k_netlist.sch
	mkdir -p $(HOME)/.xschem build/cells
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells/ota_k" -o build/cells -N ota_k.spice cells/ota_k/ota_k_netlist.sch
	grep -q '^\.subckt ota_k_netlist INP INN OUT VB VDD VSS' $@
	grep -q '^\.subckt ota_k INP INN OUT VB VDD VSS  *wpair=' $@
	! grep -qi 'is missing' $@
	test $$(grep -c '^X.* sg13_hv_[np]mos ' $@) -eq 28
