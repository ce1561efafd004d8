CORNER ?= tt
FREF ?= 600M
PYTHON ?= python3
export CORNER FREF
# one pool of ngspice slots for the whole of one make run (make -j runs share it), unless one is named
ifndef NGSPICE_SLOT_DIR
export NGSPICE_SLOT_DIR := $(shell mktemp -d -t drover-ngspice-slots-XXXXXX)
endif

.PHONY: all setup test unit lock lock-behav lock-full logic-signoff signoff pending clean

all: test

include $(sort $(wildcard mk/*.mk))

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

unit: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

# closed loop at one corner: the line train near one period, the line alone near lock, the settling run, the
# transistor closed loop, the open-loop check at the settled code and the loop model from the same start
lock: setup model-build
	$(PYTHON) bench/lock.py

# the same deck with the behavioural core, for the logic, bridges and update timing
lock-behav: setup
	$(PYTHON) bench/lock.py --behavioural

# the whole loop on transistors from a preload activation to the freeze, hours of CPU a corner;
# START=code skips the line train and activates there
lock-full: setup
	$(PYTHON) bench/lock.py --full $(if $(START),--start-code $(START))

# sign-off bench 'logic': the logic bench around the loop model and the Icarus reset test
logic-signoff:
	@$(MAKE) --no-print-directory logic-bench-model
	@$(MAKE) --no-print-directory logic-reset

# the model is built once here, because the lock and model benches of every corner call it at once
signoff: setup model-build
	signoff run signoff/drover.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each step prints its wall and CPU time; the sign-off verdict sets the exit status, and the pending
# list is printed after it either way
TEST_STEPS := unit lint landing-check rdl-check regs-bench logic-bench logic-reset-fault model-test
TIMED = /usr/bin/time -f "step $(1): %e s wall, %U s user, %S s system"

test: setup
	@for step in $(TEST_STEPS); do \
	  $(call TIMED,$$step) $(MAKE) --no-print-directory $$step || exit 1; \
	done
	@$(call TIMED,signoff) $(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
