# capbank layout: the kit's PCells through KLayout's Python, placed by gdstk
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: $(BUILD)/gds/capbank.gds

$(BUILD)/gds/pcells.gds: layout/pcells.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/pcells.py $@

$(BUILD)/gds/capbank.gds: layout/capbank.py $(BUILD)/gds/pcells.gds | deps
	$(PYTHON) layout/capbank.py $(BUILD)/gds/pcells.gds $@

# doc/capbank_layout.png, drawn by `make layout-png` from build/gds/capbank.gds
layout-png: $(BUILD)/gds/capbank.gds
	$(PYTHON_EXE) layout/png.py $< doc/capbank_layout.png "capbank layout, make layout-png"
