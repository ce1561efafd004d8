LOGICBENCH_RUN ?= build/logicbench
LOGICBENCH_BIN ?= $(LOGICBENCH_RUN)/logic_bench
LOGICBENCH_PARAMS := tests/cases/logic_bench_tt.params tests/cases/logic_bench_ss.params tests/cases/logic_bench_ff.params
LOGICBENCH_FAULT := $(LOGICBENCH_RUN)/fault
LOGICBENCH_FAULT_PATCH := $(wildcard tests/cases/logic_bench_fault_*.patch)

.PHONY: logic-bench-model logic-bench-model-build logic-bench-fault logic-params-check

# The Verilated logic and its library come from the model's own rule. mk/model.mk is read after this
# file, so its names are expanded a second time, when the rule is used.
.SECONDEXPANSION:
$(LOGICBENCH_BIN): model/logic_bench.cpp $$(MODEL_LOOP) $$(MODEL_HEADERS) $$(MODEL_LIBS)
	mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -o $@ $(MODEL_LOOP) model/logic_bench.cpp $(MODEL_LIBS) -lpthread

logic-bench-model-build: $(LOGICBENCH_BIN)

logic-params-check:
	$(PYTHON) bench/logic_params.py --check

# A failed case is a listed miss and leaves the exit status alone. A crash, a failed build or a log
# without its failure count fails the target. The run lines are not echoed, so that the only
# 'name = value' line in the output is the bench's own count.
logic-bench-model: $(LOGICBENCH_BIN) logic-params-check
	@$(LOGICBENCH_BIN) $(LOGICBENCH_PARAMS) > $(LOGICBENCH_RUN)/logic_bench.log; \
	  status=$$?; cat $(LOGICBENCH_RUN)/logic_bench.log; \
	  if [ $$status -ne 0 ]; then echo "logic bench exited with $$status"; exit 1; fi; \
	  grep -q '^failures = [0-9][0-9]*$$' $(LOGICBENCH_RUN)/logic_bench.log || { echo "logic bench ended without its failure count"; exit 1; }; \
	  if ! grep -q '^failures = 0$$' $(LOGICBENCH_RUN)/logic_bench.log; then \
	    echo "listed misses of the logic bench:"; grep -E '^FAIL' $(LOGICBENCH_RUN)/logic_bench.log; fi

# The planted fault is applied to a copy of rtl/, which the model's rule Verilates in its own folder.
# The target fails unless the bench counts at least one failure.
logic-bench-fault:
	test -n "$(LOGICBENCH_FAULT_PATCH)"
	rm -rf $(LOGICBENCH_FAULT)
	mkdir -p $(LOGICBENCH_FAULT)
	cp -r rtl $(LOGICBENCH_FAULT)/rtl
	for patch in $(LOGICBENCH_FAULT_PATCH); do patch -d $(LOGICBENCH_FAULT) -p1 --no-backup-if-mismatch < $$patch || exit 1; done
	$(MAKE) --no-print-directory MODEL_BUILD=$(LOGICBENCH_FAULT) \
	  MODEL_RTL="$(addprefix $(LOGICBENCH_FAULT)/,$(MODEL_RTL))" LOGICBENCH_BIN=$(LOGICBENCH_FAULT)/logic_bench \
	  $(LOGICBENCH_FAULT)/logic_bench
	@$(LOGICBENCH_FAULT)/logic_bench $(LOGICBENCH_PARAMS) > $(LOGICBENCH_FAULT)/logic_bench.log; \
	  status=$$?; cat $(LOGICBENCH_FAULT)/logic_bench.log; \
	  if [ $$status -ne 0 ]; then echo "logic bench exited with $$status under the fault"; exit 1; fi; \
	  count=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(LOGICBENCH_FAULT)/logic_bench.log); \
	  if [ -z "$$count" ]; then echo "logic bench ended without its failure count under the fault"; exit 1; fi; \
	  if [ "$$count" -eq 0 ]; then echo "the planted fault was not caught"; exit 1; fi; \
	  echo "planted fault caught: $$count failed checks"
