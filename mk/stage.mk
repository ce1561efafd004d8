STAGE_CORNERS ?= tt ss ff
STAGE_RUN ?= build/stage
STAGE_BANDS ?= 0-15

.PHONY: stage stage-all stage-bench stage-table-full stage-margins stage-test downstep sizing

stage:
	signoff sim signoff/drover.toml stage --corner $(CORNER)

stage-all:
	for corner in $(STAGE_CORNERS); do $(MAKE) stage CORNER=$$corner || exit 1; done

# the bench alone, outside signoff, in build/stage/<corner>
stage-bench:
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/$(CORNER)

# sweeps outside CI, recorded in doc/stage_sweeps.rst; the table starts from an empty folder, and its
# bands run side by side over NGSPICE_SLOTS
stage-table-full:
	rm -rf $(STAGE_RUN)/table-full/$(CORNER)
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/table-full/$(CORNER) --table-full $(STAGE_BANDS)

stage-margins:
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/margins/$(CORNER) --margins-full

stage-test:
	$(PYTHON) -m unittest tests.test_stage tests.test_downstep

downstep:
	signoff sim signoff/drover.toml downstep --corner $(CORNER)

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/path.py
