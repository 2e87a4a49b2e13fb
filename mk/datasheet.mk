# Electrical characteristics of doc/datasheet.rst, from the last whole sign-off
DATASHEET_RUNS ?= $(BUILD)/signoff
# name of that sign-off in the table's first line, such as its commit (default: the folder)
DATASHEET_RUN ?= signoff run in $(DATASHEET_RUNS)

.PHONY: datasheet
datasheet:
	$(PYTHON) -m purcal.datasheet doc/characteristics.rst --run "$(DATASHEET_RUN)" \
		signoff/purcal.toml=$(DATASHEET_RUNS)/purcal signoff/capbank.toml=$(DATASHEET_RUNS)/capbank
