# Drawn leaf cells

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

# cells drawn by layout/CELL.tcl, and those drawn at the full pitch, which are
# also judged as a row of four
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
ROWS := $(basename $(notdir $(wildcard spice/*_row.spice)))
PITCH := 70

.PHONY: layout extracted test-merge-fingers test-mim-cover

layout: $(DRAWN:%=build/layout/%.gds) $(ROWS:%=build/layout/%.gds)

# draw a cell in Magic from its script, then add EXTBlock with KLayout
# Magic reads stdin once the script stops, so an error in the script ends the
# run at end of file, and the log must show the script's last line.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	$(check_kit)
	@mkdir -p $(@D) build/lef
	@rm -f $@ build/lef/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1; \
	grep '^$*: wrote' build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@ build/lef/$*.lef; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@ || { rm -f $@; exit 1; }

# place four copies of a full-pitch cell side by side
build/layout/%_row.gds: build/layout/%.gds spice/%_row.spice layout/row.py
	$(check_kit)
	$(PYTHON_EXE) layout/row.py $* $(PITCH) || { rm -f $@; exit 1; }

extracted: $(DRAWN:%=build/extracted/%_merged.spice)

# extract a cell with Magic, then merge its parallel fingers for the channel benches
build/extracted/%_merged.spice: build/layout/%.gds build/netlist/%.spice scripts/merge_fingers.tcl
	$(check_kit)
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# known netlists through the finger merge
test-merge-fingers:
	tclsh tests/test_merge_fingers.tcl

# MIM over each half of the matched pairs and mirrors, and its known answers
test-mim-cover: build/layout/ctia_amp.gds build/layout/sh_amp.gds
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/test_mim_cover.tcl

# one netlist of the channel for a user's bench: every drawn leaf as extracted,
# mode_drv as a schematic, and the SPICE levels above them
CHANNEL_LEAVES := $(DRAWN:%=build/extracted/%_merged.spice) build/netlist/mode_drv.spice

.PHONY: channel-netlist test-channel-netlist

channel-netlist: build/channel_extracted.spice

build/channel_extracted.spice: $(CHANNEL_LEAVES) $(wildcard spice/*.spice) scripts/channel_netlist.tcl
	tclsh scripts/channel_netlist.tcl $@ spice/channel.spice $(CHANNEL_LEAVES)

# simulate it in a plain deck against the hold current of sh_current
test-channel-netlist: build/channel_extracted.spice
	tclsh tests/test_channel_netlist.tcl
