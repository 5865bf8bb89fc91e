# Drawn S&H core

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/sh_amp.gds

# draw the cell in Magic from its script
# Magic reads stdin once the script stops, so an error in the script ends the
# run at end of file, and the log must show the script's last line.
build/layout/sh_amp.gds: layout/sh_amp.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sh_amp.tcl </dev/null >build/layout/sh_amp.log 2>&1; \
	grep '^sh_amp: wrote' build/layout/sh_amp.log || { tail -20 build/layout/sh_amp.log; rm -f $@; exit 1; }

.PHONY: extracted test-merge-fingers

extracted: build/extracted/sh_amp_merged.spice

# extract the core with Magic, then merge its parallel fingers for the channel benches
build/extracted/sh_amp_merged.spice: build/layout/sh_amp.gds build/netlist/sh_amp.spice scripts/merge_fingers.tcl
	signoff extract signoff/sh_amp.toml sh_amp
	tclsh scripts/merge_fingers.tcl build/extracted/sh_amp.spice $@

# known netlists through the finger merge
test-merge-fingers:
	tclsh tests/test_merge_fingers.tcl
