CORNER ?= tt
FREF ?= 600M
PYTHON ?= python3
export CORNER FREF

.PHONY: all setup test unit lock lock-behav lock-full signoff pending clean

all: test

include $(sort $(wildcard mk/*.mk))

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

unit: setup
	$(PYTHON) -m unittest discover -s tests -t . -v

# closed loop at one corner in the specification's two-run form, through signoff's bench runner
lock: setup
	signoff sim signoff/drover.toml lock --corner $(CORNER)

# the same deck with the behavioural core, for the logic, bridges and update timing
lock-behav: setup
	$(PYTHON) bench/lock.py --behavioural

# the whole loop on transistors in one run, over two hours of CPU at tt
lock-full: setup
	$(PYTHON) bench/lock.py --full

signoff: setup
	signoff run signoff/drover.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup unit lint rdl-check regs-bench logic-bench
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
