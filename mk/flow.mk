# Search logic through the stock OpenROAD flow, built under $(BUILD)/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py
