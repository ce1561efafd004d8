PERIPH_BENCHES := div8_gate saff

.PHONY: periph-bench periph-all periph-test stopped jump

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

# reference stopped for 20 us, at both hot corners
stopped:
	@status=0; for corner in ss ff; do \
	  echo "== stopped $$corner 110 C"; \
	  CORNER=$$corner TEMP=110 $(PYTHON) bench/stopped.py || status=1; \
	done; exit $$status

# held jump from code 0 to 480 and back, 300 to 600 MHz, 40 and 60 % duty
jump:
	@status=0; for corner in tt ss ff; do \
	  echo "== jump $$corner"; \
	  CORNER=$$corner $(PYTHON) bench/jump.py || status=1; \
	done; exit $$status

periph-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_periph*.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_jump*.py'
	$(PYTHON) -m unittest discover -s tests -p 'test_stopped*.py'
