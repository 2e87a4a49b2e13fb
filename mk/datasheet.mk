# Electrical characteristics of doc/datasheet.rst, from the last whole sign-off
DATASHEET_RUNS ?= $(BUILD)/signoff/purcal
# name of that sign-off in the table's first line, such as its commit (default: the folder)
DATASHEET_RUN ?= signoff run in $(DATASHEET_RUNS)

.PHONY: datasheet
datasheet:
	$(PYTHON) -m purcal.datasheet doc/characteristics.rst $(DATASHEET_RUNS) signoff/purcal.toml \
		--run "$(DATASHEET_RUN)"
