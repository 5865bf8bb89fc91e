# Crossed corners

.PHONY: crossed test-crossed

# benches and their crossings
CROSSED_CONFIG := corners/crossed.toml
crossed_mode_drv := sf_3v6_cold
crossed_settle := ff_3v0_hot
crossed_sh_loop := ff_3v0_hot ss_3v0_cold
crossed_startup := ff_3v0_hot
crossed_ctia_loop := ss_3v0_cold
crossed_channel_short := ss_3v6_hot
crossed_mode_cycle := fs_3v0_cold fs_3v0_hot sf_3v0_cold sf_3v0_hot
crossed_ctia_ramp := fs_3v0_cold fs_3v0_hot sf_3v0_cold sf_3v0_hot
CROSSED_BENCHES := mode_drv settle sh_loop startup ctia_loop channel_short mode_cycle ctia_ramp

# run each bench's crossings in turn, benches side by side with make -j
# Runs of one bench share a run folder, so its corners go one at a time.
crossed: $(CROSSED_BENCHES:%=build/crossed/%.runs)
	tclsh scripts/crossed_table.tcl $(CROSSED_CONFIG) build/crossed >build/crossed/table.md
	mv build/crossed/table.md doc/crossed_corners.md
	@echo "crossed: table in doc/crossed_corners.md"

build/crossed/%.runs: all FORCE
	$(check_kit)
	@mkdir -p $(@D)
	@for corner in $(crossed_$*); do \
	  echo "crossed: $* at $$corner"; \
	  signoff sim $(CROSSED_CONFIG) $* --corner $$corner --samples 0 >$(@D)/$*.$$corner.log 2>&1; \
	  echo "exit $$?" >>$(@D)/$*.$$corner.log; \
	done
	@touch $@

FORCE:

# table script
test-crossed:
	tclsh tests/test_crossed_table.tcl
