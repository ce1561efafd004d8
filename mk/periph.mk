PERIPH_BENCHES := div8_gate saff
PERIPH_RUN ?= build/periph
JUMP_CORNERS ?= tt ss ff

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

# reference stopped for 20 us and the line held at six phases, at both hot corners
stopped:
	@mkdir -p $(PERIPH_RUN); status=0; for corner in ss ff; do \
	  log=$(PERIPH_RUN)/stopped-$$corner-110c.txt; echo "== stopped $$corner 110 C"; \
	  RUN_ROOT=$(PERIPH_RUN) CORNER=$$corner TEMP=110 /usr/bin/time -v $(PYTHON) bench/stopped.py --all-phases \
	    > $$log 2> $$log.err || status=1; \
	  cat $$log; grep 'FAIL\|over its\|User time\|System time' $$log.err; \
	done; exit $$status

# held jump from code 0 to 480 and back, 300 to 600 MHz, 40 and 60 % duty
jump:
	@mkdir -p $(PERIPH_RUN); status=0; for corner in $(JUMP_CORNERS); do \
	  log=$(PERIPH_RUN)/jump-$$corner.txt; echo "== jump $$corner"; \
	  RUN_ROOT=$(PERIPH_RUN) CORNER=$$corner /usr/bin/time -v $(PYTHON) bench/jump.py > $$log 2> $$log.err || status=1; \
	  cat $$log; grep 'FAIL\|User time\|System time' $$log.err; \
	done; exit $$status

periph-test:
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_periph*.py'
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_jump*.py'
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_stopped*.py'
