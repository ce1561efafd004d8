# Each block's shortest bench once at the crossings of the ranges: ss at 25 C, ff at 110 C and 1.71 V,
# and the passives against the transistors (ss with res and cap low, ff with them high). Outside CI;
# the record is doc/crossings.rst. `make -k -j4 crossings` runs four at a time and every run to its end.
CROSSING_RUN ?= build/crossings
CROSSING_NAMES := ss_25c ff_110c_1.71v ss_rclow ff_rchigh
CROSSING_ENV_ss_25c := CORNER=ss TEMP=25
CROSSING_ENV_ff_110c_1.71v := CORNER=ff TEMP=110 VDD=1.71
CROSSING_ENV_ss_rclow := CORNER=ss RC=low
CROSSING_ENV_ff_rchigh := CORNER=ff RC=high
CROSSING_BENCHES := stage sampler stop hold
CROSSING_CMD_stage = bench/stage.py --folder $(CROSSING_RUN)/stage/$(1)
CROSSING_CMD_sampler = bench/sampler.py
CROSSING_CMD_stop = bench/stopped.py --only stop
CROSSING_CMD_hold = bench/stopped.py --only line

.PHONY: crossings

define crossing_run
.PHONY: crossing-$(1)-$(2)
crossings: crossing-$(1)-$(2)
crossing-$(1)-$(2):
	@mkdir -p $(CROSSING_RUN)/$(1); \
	 $(CROSSING_ENV_$(2)) RUN_ROOT=$(CROSSING_RUN)/$(1) /usr/bin/time -f "cpu_s = %U" \
	   $(PYTHON) $(call CROSSING_CMD_$(1),$(2)) > $(CROSSING_RUN)/$(1)/$(2).txt 2>&1; \
	 status=$$$$?; echo "== $(1) $(2): exit $$$$status"; exit $$$$status
endef

$(foreach bench,$(CROSSING_BENCHES),$(foreach name,$(CROSSING_NAMES),$(eval $(call crossing_run,$(bench),$(name)))))
