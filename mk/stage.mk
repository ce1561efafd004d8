STAGE_CORNERS ?= tt ss ff
STAGE_RUN ?= build/stage
STAGE_BANDS ?= 0-15

.PHONY: stage stage-all stage-bench stage-table-full stage-margins stage-test downstep line-signoff sizing

stage:
	signoff sim signoff/drover.toml stage --corner $(CORNER)

stage-all:
	for corner in $(STAGE_CORNERS); do $(MAKE) stage CORNER=$$corner || exit 1; done

# the bench alone, outside signoff, in build/stage/<corner>
stage-bench:
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/$(CORNER)

# sweeps outside CI, recorded in doc/stage_sweeps.rst; the table starts from an empty folder, and its
# bands run side by side over NGSPICE_SLOTS; TRAIN_HIGH (ns) lengthens the trains' high time
stage-table-full:
	rm -rf $(STAGE_RUN)/table-full/$(CORNER)
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/table-full/$(CORNER) --table-full $(STAGE_BANDS) $(if $(TRAIN_HIGH),--train-high $(TRAIN_HIGH))

stage-margins:
	CORNER=$(CORNER) $(PYTHON) bench/stage.py --folder $(STAGE_RUN)/margins/$(CORNER) --margins-full

stage-test:
	$(PYTHON) -m unittest tests.test_stage tests.test_downstep

downstep:
	signoff sim signoff/drover.toml downstep --corner $(CORNER)

# bench line with the quadrature row's 30 mismatch samples at tt, ss and ff, outside CI (about 88
# CPU-minutes, signoff/benches/line.toml), recorded in doc/line_runs.rst; LINE_CORNERS picks corners
LINE_CORNERS ?= tt ss ff
line-signoff:
	status=0; for corner in $(LINE_CORNERS); do \
	  signoff sim signoff/drover.toml line -D benches=line --corner $$corner || status=1; \
	done; exit $$status

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/path.py
