# purcal build: gm/ID tables, the Verilator model of the search logic, design-time corners
PYTHON ?= python3
BUILD := build
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: all test clean corners deps calibrate results
all: corners

include $(wildcard mk/*.mk)

# ngspice start-up file and corner headers for design-time decks
corners: $(BUILD)/spice/.spiceinit $(BUILD)/corners/stdcells.spice $(BUILD)/corners/tt.spice $(BUILD)/corners/ss_cold.spice $(BUILD)/corners/ff_hot.spice \
	$(BUILD)/corners/ss_hot.spice $(BUILD)/corners/ff_cold.spice

$(BUILD)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for f in $(OSDI)/*.osdi; do echo "osdi $$f" >> $@; done

$(BUILD)/corners/stdcells.spice:
	@mkdir -p $(@D)
	echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' > $@

$(BUILD)/corners/%.spice: mk/corners.txt
	@mkdir -p $(@D)
	awk -v name=$* -v lib=$(MODELS) -f mk/corners.awk mk/corners.txt > $@

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy gdstk

test: deps corners logic gmid
	$(PYTHON) -m pytest -q tests

# main job: calibration at the typical corner, then the converged code and both cutoffs
# The filter bench simulates the extracted capbank, so the layout comes first.
calibrate: deps corners logic layout
	signoff sim signoff/purcal.toml filter --corner tt --samples 0 -j 1 --out $(BUILD)/calibrate \
		> $(BUILD)/calibrate.log 2>&1 || { cat $(BUILD)/calibrate.log; exit 1; }
	@cat $(BUILD)/calibrate.log
	@grep -o '\b\(code\|fc_2m2_hz\|fc_280k_hz\)=[^,]*' $(BUILD)/calibrate.log | sed 's/=/ = /' \
		| awk 'END { if (NR != 3) { print "calibrate: no code and cutoffs in the log"; exit 1 } } 1'

# README results, from the folders that the last whole sign-off left (.ci/run or signoff run)
results:
	$(PYTHON) -m purcal.results README.md $(BUILD)/signoff/purcal $(BUILD)/signoff/capbank \
		--corners tt,ss_cold,ff_hot,ss_hot,ff_cold

clean:
	rm -rf $(BUILD)
