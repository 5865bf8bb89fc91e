# Datasheet plots

PLOT_CORNERS := tt ss_cold ff_hot
PLOT_INPUTS := $(NETLISTS) build/extracted/sh_amp_merged.spice
PLOT_SCRIPTS := scripts/plot_curves.tcl scripts/inl.tcl

.PHONY: plots plot-line test-plots

LAYOUT_PICTURES := $(DRAWN:%=doc/%_layout.png)

plots: $(LAYOUT_PICTURES) doc/settle.png doc/mode_cycle.png doc/ctia_inl.png

# pictures of the drawn leaves, 640 pixels on the longer side of each cell
doc/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(check_kit)
	$(PYTHON_EXE) scripts/plot_layout.py $< $* $@ 640

# run a bench for its curves, its corners one after another
# Each bench gets its own run folder, so make -j2 can run two benches at once.
# --corner replaces each row's corners, so signoff judges a row held to tt
# alone (ctia_current) at the others too and exits 1. The data files that the
# plot script reads decide, and each value's verdict is printed against the
# row's own corners.
plot_corners_settle := tt,ss_cold,ff_hot
plot_corners_ctia_ramp := tt,ss_cold,ff_hot
plot_corners_mode_cycle := tt
build/plots/%/spec/values.csv: benches/%.sp $(PLOT_INPUTS)
	$(check_kit)
	@mkdir -p build/plots
	@echo "plots: $* at $(plot_corners_$*)"
	@signoff sim signoff/channel.toml $* --corner $(plot_corners_$*) --samples 0 -j 1 --out build/plots/$* >build/plots/$*.log 2>&1; \
	  echo "plots: signoff sim exit status $$?"; \
	  test -s $@ || { tail -5 build/plots/$*.log; exit 1; }
	tclsh scripts/plot_curves.tcl verdicts signoff/channel.toml $@

# draw the curves from the runs' own data files
doc/settle.png: build/plots/settle/spec/values.csv $(PLOT_SCRIPTS)
	tclsh scripts/plot_curves.tcl settle $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/settle/spec/settle/$(corner)/settle.dat)

doc/mode_cycle.png: build/plots/mode_cycle/spec/values.csv $(PLOT_SCRIPTS)
	tclsh scripts/plot_curves.tcl mode_cycle $@ build/plots/mode_cycle/spec/mode_cycle/tt/mode_cycle.dat

doc/ctia_inl.png: build/plots/ctia_ramp/spec/values.csv $(PLOT_SCRIPTS)
	tclsh scripts/plot_curves.tcl inl $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/ctia_ramp/spec/ctia_ramp/$(corner)/ramp.dat)

# read-out over a line on the model, from the last make line
# The read-outs are not prerequisites, because their fits always run again.
.PHONY: doc/line_readout.png
plot-line: doc/line_readout.png
doc/line_readout.png: $(PLOT_SCRIPTS)
	@for corner in $(PLOT_CORNERS); do \
	  test -s build/line/$$corner.csv || { echo "plot-line: no build/line/$$corner.csv, run make line first"; exit 1; }; \
	done
	tclsh scripts/plot_curves.tcl line $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=build/line/$(corner).csv)

# plot script on known data
test-plots:
	tclsh tests/test_plot_curves.tcl
