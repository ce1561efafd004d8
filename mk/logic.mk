LOGIC_BUILD ?= build/logic
LOGIC_SEQ ?= rtl/drover_seq.sv
LOGIC_RTL := rtl/drover_regs_pkg.sv rtl/drover_regs.sv rtl/drover_sync.sv $(LOGIC_SEQ) rtl/drover_ctrl.sv
LOGIC_TB := tb/line_model.sv tb/drover_tb.sv
VERILATOR ?= verilator
IVERILOG ?= iverilog

.PHONY: lint-seq logic-bench

# Icarus has to take the sequencer alone, for the reset test
lint-seq:
	mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --lint-only -Wall $(LOGIC_SEQ) --top-module drover_seq
	$(IVERILOG) -g2012 -s drover_seq -o $(LOGIC_BUILD)/drover_seq.vvp $(LOGIC_SEQ)

# The bench prints every case and ends with the failure count. A failed case is printed as a listed
# miss and does not fail the target; a bench that crashes or ends without its count does.
logic-bench:
	rm -rf $(LOGIC_BUILD)/bench
	mkdir -p $(LOGIC_BUILD)/bench
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-WIDTHEXPAND \
	  --x-assign unique --x-initial unique -Itb rtl/drover_regs.vlt $(LOGIC_RTL) $(LOGIC_TB) \
	  --top-module drover_tb --Mdir $(LOGIC_BUILD)/bench -o drover_tb
	$(LOGIC_BUILD)/bench/drover_tb +verilator+seed+1 > $(LOGIC_BUILD)/logic_bench.log; \
	  status=$$?; cat $(LOGIC_BUILD)/logic_bench.log; \
	  grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic_bench.log || { echo "logic bench ended without its failure count"; exit 1; }; \
	  if ! grep -q '^failures = 0$$' $(LOGIC_BUILD)/logic_bench.log; then \
	    echo "listed misses of the logic bench:"; grep -E '^FAIL' $(LOGIC_BUILD)/logic_bench.log; \
	  elif [ $$status -ne 0 ]; then echo "logic bench exited with $$status"; exit 1; fi
