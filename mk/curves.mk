# datasheet curves in doc/, from a whole sign-off's run folders and design-time runs at tt
CURVES_RUNS ?= $(BUILD)/signoff/purcal
# name of those runs in the plots' labels, such as the sign-off's commit (default: the folder)
CURVES_RUN ?=
CURVES_WORK := $(BUILD)/curves
CURVES_TT := $(CURVES_RUNS)/spec/filter/tt
CURVES_SIM := $(CURVES_WORK)/calibration.txt $(CURVES_WORK)/ac_fsel63.txt
# both modes at FSEL 16 and the supply power over the cutoff codes, one deck a mode
CURVES_MODES := $(CURVES_WORK)/full_power/ac_fsel16.txt $(CURVES_WORK)/low_power/ac_fsel16.txt
CURVES_DESIGN := $(CURVES_WORK)/runs.txt $(CURVES_TT)/header.spice $(CURVES_TT)/cells.spice \
	$(CURVES_TT)/calibration.log purcal/curves.py purcal/filter_split.py $(wildcard design/*.sp) \
	$(BUILD)/spice/.spiceinit

.PHONY: curves FORCE
FORCE:

# The folder's name is kept in a file that changes only with it, so that another folder
# reruns the design-time decks even where its files are older than the last run.
$(CURVES_WORK)/runs.txt: FORCE
	@mkdir -p $(@D)
	@echo '$(abspath $(CURVES_RUNS))' | cmp -s - $@ || echo '$(abspath $(CURVES_RUNS))' > $@

# calibration transient with its waveforms, then the .ac at cutoff code 63
$(CURVES_SIM) &: $(CURVES_DESIGN) benches/stimulus.sp $(BUILD)/logic/afc_cosim.so | deps
	$(PYTHON) -m purcal.curves simulate $(CURVES_RUNS) $(CURVES_WORK) $(BUILD)/spice/.spiceinit

# Each mode runs in a folder of its own, so `make -j3 curves` runs the three decks at once.
$(CURVES_WORK)/%_power/ac_fsel16.txt: $(CURVES_DESIGN) benches/filter_supply.sp benches/filter_circuit.sp | deps
	$(PYTHON) -m purcal.curves power $(CURVES_RUNS) $(CURVES_WORK) $(BUILD)/spice/.spiceinit $*

curves: $(CURVES_SIM) $(CURVES_MODES) | deps
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	CURVES_RUN="$(CURVES_RUN)" $(PYTHON) -m purcal.curves draw $(CURVES_RUNS) $(CURVES_WORK) doc
