PERIPH_BENCHES := div8_gate saff

.PHONY: periph-bench periph-all periph-test

# every peripheral bench at $(CORNER); one failing bench does not hide the others
periph-bench:
	@status=0; for bench in $(PERIPH_BENCHES); do \
	  echo "== $$bench $(CORNER)"; \
	  CORNER=$(CORNER) $(PYTHON) bench/$$bench.py || status=1; \
	done; exit $$status

periph-all:
	@status=0; for corner in tt ss ff; do \
	  $(MAKE) --no-print-directory periph-bench CORNER=$$corner || status=1; \
	done; exit $$status

periph-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_periph*.py'
