CORNER ?= tt
FREF ?= 600M
PYTHON ?= python3
export CORNER FREF

.PHONY: all test lock stage clean

all: test

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf build
