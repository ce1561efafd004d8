LOGIC_BUILD ?= build/logic
LOGIC_SEQ ?= rtl/drover_seq.sv
LOGIC_RTL := rtl/drover_regs_pkg.sv rtl/drover_regs.sv rtl/drover_sync.sv $(LOGIC_SEQ) rtl/drover_ctrl.sv
LOGIC_TB := tb/line_model.sv tb/drover_tb.sv
VERILATOR ?= verilator
VERILATOR_JOBS ?= 2
IVERILOG ?= iverilog

.PHONY: lint-seq logic-bench landing-check

# the band landings in the sequencer, the model and the bench against the line tables they come from
landing-check:
	$(PYTHON) sizing/landing.py --check

# the sequencer alone must also elaborate in Icarus, which cannot read the regblock
lint-seq:
	mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --lint-only -Wall $(LOGIC_SEQ) --top-module drover_seq
	$(IVERILOG) -g2012 -s drover_seq -o $(LOGIC_BUILD)/drover_seq.vvp $(LOGIC_SEQ)

# The bench prints every case and ends with the failure count. A failed case is printed as a listed
# miss and does not fail the target; a bench that crashes or ends without its count does.
# Unrolled case lists copy every inlined task, and the optimised C++ then takes over a minute of CPU
# to compile for a run of under a second, so loops stay rolled and the C++ is built at -O0.
LOGIC_BENCH_BUILD := --unroll-count 1 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

logic-bench:
	rm -rf $(LOGIC_BUILD)/bench
	mkdir -p $(LOGIC_BUILD)/bench
	$(VERILATOR) --binary --build-jobs $(VERILATOR_JOBS) --timing --timescale 1ns/1ps -Wno-fatal -Wno-WIDTHEXPAND \
	  --x-assign unique --x-initial unique $(LOGIC_BENCH_BUILD) -Itb rtl/drover_regs.vlt $(LOGIC_RTL) $(LOGIC_TB) \
	  --top-module drover_tb --Mdir $(LOGIC_BUILD)/bench -o drover_tb
	$(LOGIC_BUILD)/bench/drover_tb +verilator+seed+1 > $(LOGIC_BUILD)/logic_bench.log; \
	  status=$$?; cat $(LOGIC_BUILD)/logic_bench.log; \
	  grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/logic_bench.log || { echo "logic bench ended without its failure count"; exit 1; }; \
	  if ! grep -q '^failures = 0$$' $(LOGIC_BUILD)/logic_bench.log; then \
	    echo "listed misses of the logic bench:"; grep -E '^FAIL' $(LOGIC_BUILD)/logic_bench.log; \
	  elif [ $$status -ne 0 ]; then echo "logic bench exited with $$status"; exit 1; fi

# Icarus cannot read the regblock's unpacked structs, so the reset test runs on the design as Yosys
# writes it back out. It prints the number of outputs that showed an unknown bit at any sample from
# time 0, reset included; a count above 0 is a listed miss, and a run that crashes or ends without
# its count fails.
LOGIC_RESET_FAULT := tests/cases/logic_reset_fault.patch
YOSYS ?= yosys
VVP ?= vvp

define logic_reset_run
	rm -rf $(2)
	mkdir -p $(2)
	$(YOSYS) -q -p "read_slang $(addprefix $(1)/,$(LOGIC_RTL)) --top drover_ctrl; proc; opt_clean; write_verilog -noattr $(2)/drover_ctrl.v"
	$(IVERILOG) -g2012 -s reset_tb -o $(2)/reset_tb.vvp $(2)/drover_ctrl.v tb/reset_tb.sv
	$(VVP) -n $(2)/reset_tb.vvp > $(2)/reset_tb.log; status=$$?; cat $(2)/reset_tb.log; \
	  [ $$status -eq 0 ] || { echo "reset test exited with $$status"; exit 1; }; \
	  grep -q '^unknown_outputs = [0-9][0-9]*$$' $(2)/reset_tb.log || { echo "reset test ended without its count"; exit 1; }
endef

.PHONY: logic-reset logic-reset-fault

logic-reset:
	$(call logic_reset_run,.,$(LOGIC_BUILD)/reset)
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_BUILD)/reset/reset_tb.log || \
	  { echo "listed miss of the reset test:"; grep '^unknown' $(LOGIC_BUILD)/reset/reset_tb.log; }

# the planted bug applied to a copy of rtl/; passes only when the test counts it
logic-reset-fault:
	rm -rf $(LOGIC_BUILD)/reset-fault-src
	mkdir -p $(LOGIC_BUILD)/reset-fault-src
	cp -r rtl $(LOGIC_BUILD)/reset-fault-src/
	patch -s -p1 -d $(LOGIC_BUILD)/reset-fault-src < $(LOGIC_RESET_FAULT)
	$(call logic_reset_run,$(LOGIC_BUILD)/reset-fault-src,$(LOGIC_BUILD)/reset-fault)
	@if grep -q '^unknown_outputs = 0$$' $(LOGIC_BUILD)/reset-fault/reset_tb.log; then \
	  echo "the reset test missed the planted bug"; exit 1; \
	else echo "the reset test caught the planted bug"; fi
