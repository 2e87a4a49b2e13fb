# datasheet curves in doc/, from a whole sign-off's run folders and a design-time run at tt
CURVES_RUNS ?= $(BUILD)/signoff/purcal
# name of those runs in the plots' labels, such as the sign-off's commit (default: the folder)
CURVES_RUN ?=
CURVES_WORK := $(BUILD)/curves
CURVES_TT := $(CURVES_RUNS)/spec/filter/tt
CURVES_SIM := $(CURVES_WORK)/calibration.txt $(CURVES_WORK)/ac_fsel63.txt

.PHONY: curves FORCE
FORCE:

# The folder's name is kept in a file that changes only with it, so that another folder
# reruns the design-time decks even where its files are older than the last run.
$(CURVES_WORK)/runs.txt: FORCE
	@mkdir -p $(@D)
	@echo '$(abspath $(CURVES_RUNS))' | cmp -s - $@ || echo '$(abspath $(CURVES_RUNS))' > $@

# calibration transient with its waveforms, then the .ac at cutoff code 63
$(CURVES_SIM) &: $(CURVES_WORK)/runs.txt $(CURVES_TT)/header.spice $(CURVES_TT)/cells.spice \
		$(CURVES_TT)/calibration.log purcal/curves.py purcal/filter_split.py $(wildcard design/*.sp) benches/stimulus.sp \
		$(BUILD)/spice/.spiceinit $(BUILD)/logic/afc_cosim.so | deps
	$(PYTHON) -m purcal.curves simulate $(CURVES_RUNS) $(CURVES_WORK) $(BUILD)/spice/.spiceinit

curves: $(CURVES_SIM) | deps
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	CURVES_RUN="$(CURVES_RUN)" $(PYTHON) -m purcal.curves draw $(CURVES_RUNS) $(CURVES_WORK) doc
