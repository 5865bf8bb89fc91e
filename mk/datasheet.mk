# Datasheet tables

DATASHEET_RUN ?=
DATASHEET_FOLDER ?= build/signoff
DATASHEET_LEAVES := $(filter-out signoff/channel.toml %.limits.toml,$(wildcard signoff/*.toml))

# MODE is high for 4 + 48 cycles of each 434-cycle line
DATASHEET_WINDOW := 52
DATASHEET_LINE := 434

.PHONY: datasheet test-datasheet

# Rewrite every table of run figures in doc/datasheet.md and README.md from
# one whole run (build/signoff/NAME/spec of the channel and of each leaf).
# Name the run, for example DATASHEET_RUN="the CI run at commit abc1234".
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run with DATASHEET_RUN"; exit 1; }
	tclsh scripts/datasheet_table.tcl --leaves "$(DATASHEET_LEAVES)" --window $(DATASHEET_WINDOW) --line $(DATASHEET_LINE) \
		$(DATASHEET_FOLDER) "$(DATASHEET_RUN)" doc/datasheet.md README.md

# table script on known values
test-datasheet:
	tclsh tests/test_datasheet_table.tcl
