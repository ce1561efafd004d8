DETECTOR_RUN ?= build/detector
WIDENING ?= 15
SWEEP_CORNERS ?= tt ss ff

.PHONY: detector-bench detector-all detector-test sampler-sweep

# sampler bench at $(CORNER): every case, patterns, margins, offset and gate delay
detector-bench:
	@mkdir -p $(DETECTOR_RUN); log=$(DETECTOR_RUN)/sampler-$(CORNER)-w$(WIDENING).txt; \
	RUN_ROOT=$(DETECTOR_RUN) CORNER=$(CORNER) $(PYTHON) bench/sampler.py --sweep --detector --widening $(WIDENING) > $$log; \
	status=$$?; cat $$log; exit $$status

detector-all:
	@status=0; for corner in tt ss ff; do \
	  $(MAKE) --no-print-directory detector-bench CORNER=$$corner || status=1; \
	done; exit $$status

# every sampler case over 300 to 600 MHz and 40, 50 and 60 % duty, one corner after another
sampler-sweep:
	@mkdir -p $(DETECTOR_RUN); status=0; for corner in $(SWEEP_CORNERS); do \
	  log=$(DETECTOR_RUN)/sweep-$$corner.txt; echo "== sampler sweep $$corner"; \
	  RUN_ROOT=$(DETECTOR_RUN) CORNER=$$corner /usr/bin/time -v $(PYTHON) bench/sampler.py --sweep > $$log 2> $$log.err || status=1; \
	  grep -v '_pd_late\|_settle_ps' $$log; grep 'FAIL\|User time\|System time' $$log.err; \
	done; exit $$status

detector-test:
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_sampler*.py'
