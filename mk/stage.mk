STAGE_CORNERS ?= tt ss ff

.PHONY: stage stage-all sizing

stage:
	signoff sim signoff/drover.toml stage --corner $(CORNER)

stage-all:
	for corner in $(STAGE_CORNERS); do $(MAKE) stage CORNER=$$corner || exit 1; done

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
