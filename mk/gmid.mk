# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the design corners
GMID_CORNERS := tt ss_cold ff_hot
GMID_TABLES := $(foreach corner,$(GMID_CORNERS),$(BUILD)/gmid/nmos_$(corner).csv $(BUILD)/gmid/pmos_$(corner).csv)

.PHONY: gmid headroom
gmid: $(GMID_TABLES)

# one recipe for every table, so the sweeps run one ngspice at a time
$(GMID_TABLES) &: purcal/gmid.py purcal/spicedata.py $(BUILD)/spice/.spiceinit \
		$(foreach corner,$(GMID_CORNERS),$(BUILD)/corners/$(corner).spice)
	$(PYTHON) -m purcal.gmid --tables $(BUILD)/gmid build --corners $(GMID_CORNERS) \
		--corner-dir $(BUILD)/corners

headroom: $(GMID_TABLES)
	$(PYTHON) -m purcal.gmid --tables $(BUILD)/gmid headroom
