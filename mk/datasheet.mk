# Datasheet table

DATASHEET_VALUES ?= build/signoff/channel/spec/values.csv
DATASHEET_RUN ?=

.PHONY: datasheet test-datasheet

# rewrite the electrical table of doc/datasheet.md from a whole run's values
# Name the run, for example DATASHEET_RUN="the CI run at commit abc1234".
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run with DATASHEET_RUN"; exit 1; }
	tclsh scripts/datasheet_table.tcl --into doc/datasheet.md $(DATASHEET_VALUES) "$(DATASHEET_RUN)"

# table script on known values
test-datasheet:
	tclsh tests/test_datasheet_table.tcl
