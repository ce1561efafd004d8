STAGE_CORNERS ?= tt ss ff
STAGE_JOBS ?= 2

.PHONY: stage stage-all stage-bench stage-test sizing

stage:
	signoff sim signoff/drover.toml stage --corner $(CORNER)

stage-all:
	for corner in $(STAGE_CORNERS); do $(MAKE) stage CORNER=$$corner || exit 1; done

# the bench alone, outside signoff, in build/stage/<corner>
stage-bench:
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --jobs $(STAGE_JOBS)

stage-test:
	$(PYTHON) -m unittest tests.test_stage

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/path.py
