# purcal build: gm/ID tables, the Verilator model of the search logic, design-time corners
PYTHON ?= python3
BUILD := build
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: all test clean corners
all: corners

include $(wildcard mk/*.mk)

# ngspice start-up file and corner headers for design-time decks
corners: $(BUILD)/spice/.spiceinit $(BUILD)/corners/tt.spice $(BUILD)/corners/ss_cold.spice $(BUILD)/corners/ff_hot.spice

$(BUILD)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for f in $(OSDI)/*.osdi; do echo "osdi $$f" >> $@; done

$(BUILD)/corners/%.spice: mk/corners.txt
	@mkdir -p $(@D)
	awk -v name=$* -v lib=$(MODELS) -f mk/corners.awk mk/corners.txt > $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
