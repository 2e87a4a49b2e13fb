# Self-checking logic testbench and reset test of afc_sar in Icarus (signoff's bench "logic")
.PHONY: logic-bench
logic-bench:
	$(PYTHON) -m purcal.logic_bench
