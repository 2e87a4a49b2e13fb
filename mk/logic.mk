# Verilator model of the calibration search logic for d_cosim
NGSPICE ?= ngspice
LOGIC_RTL := rtl/afc_sar.sv rtl/afc_cosim.sv
LOGIC_FLAGS := --top-module afc_cosim -Wall --x-initial-edge --build-jobs 2

.PHONY: logic
logic: $(BUILD)/logic/afc_cosim.so

# The "--" keeps ngspice from reading the Verilator options as its own. vlnggen names its
# output after a .v source and writes ".so" for .sv sources, so the result is renamed.
# --x-initial-edge lets a low RST_N at time zero reset the flops at the first evaluation.
$(BUILD)/logic/afc_cosim.so: $(LOGIC_RTL) mk/logic.mk
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && $(NGSPICE) -- vlnggen $(LOGIC_FLAGS) $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $(@D)/.so || { tail -n 40 $(@D)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(@D)/.so $@
