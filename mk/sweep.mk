# Model sweep: the model bench at each corner writes the parameter package, then the sweep top
# runs the model over the 64 FSEL codes and the RC spread. Table and plot go to doc/.
SWEEP_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
SWEEP := $(BUILD)/sweep
SWEEP_PARAMS := $(foreach corner,$(SWEEP_CORNERS),$(SWEEP)/params/$(corner).sv)
MODEL_DEPS := purcal/model_bench.py purcal/filter_split.py model/purcal_model.sv model/afc_replica.sv \
	model/purcal_loop.sv model/purcal_calibration.sv rtl/afc_sar.sv $(wildcard cells/*.sp design/*.sp) signoff/purcal.toml

.PHONY: sweep

# one model bench a corner; make -j runs them side by side, one ngspice each
$(SWEEP)/params/%.sv: $(MODEL_DEPS) | deps corners logic layout
	@mkdir -p $(@D)
	signoff sim signoff/purcal.toml model --corner $* --samples 0 -j 1 --out $(SWEEP)/sim_$* \
		> $(SWEEP)/sim_$*.log 2>&1 || { tail -n 20 $(SWEEP)/sim_$*.log; exit 1; }
	cp $(SWEEP)/sim_$*/spec/model/$*/purcal_params.sv $@

sweep: $(SWEEP_PARAMS) purcal/sweep.py model/purcal_sweep.sv | deps
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m purcal.sweep run $(SWEEP)
	$(PYTHON) -m purcal.sweep draw $(SWEEP) doc
