DETECTOR_RUN ?= build/detector
WIDENING ?= 15

.PHONY: detector-bench detector-all detector-test

# sampler bench at $(CORNER): every case, patterns, margins, offset and gate delay
detector-bench:
	@mkdir -p $(DETECTOR_RUN); log=$(DETECTOR_RUN)/sampler-$(CORNER)-w$(WIDENING).txt; \
	RUN_ROOT=$(DETECTOR_RUN) CORNER=$(CORNER) $(PYTHON) bench/sampler.py --widening $(WIDENING) > $$log; \
	status=$$?; cat $$log; exit $$status

detector-all:
	@status=0; for corner in tt ss ff; do \
	  $(MAKE) --no-print-directory detector-bench CORNER=$$corner || status=1; \
	done; exit $$status

detector-test:
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_sampler*.py'
