# Electrical characteristics of doc/datasheet.rst, from the last whole sign-off
DATASHEET_RUNS ?= $(BUILD)/signoff
# name of that sign-off in the table's first line, such as its commit (default: the folder)
DATASHEET_RUN ?= signoff run in $(DATASHEET_RUNS)

# The low-power rows (lp_ and model_lp_fc) go into a table of their own.
.PHONY: datasheet
datasheet:
	$(PYTHON) -m purcal.datasheet doc/characteristics.rst --run "$(DATASHEET_RUN)" \
		--lowpower doc/characteristics_lp.rst \
		signoff/purcal.toml=$(DATASHEET_RUNS)/purcal signoff/capbank.toml=$(DATASHEET_RUNS)/capbank
