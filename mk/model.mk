MODEL_BUILD ?= build/model
MODEL_RUN ?= build/model/run
MODEL_RTL := rtl/drover_regs_pkg.sv rtl/drover_regs.sv rtl/drover_sync.sv rtl/drover_seq.sv rtl/drover_ctrl.sv
MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -O2 -std=c++17 -Wall
MODEL_JOBS ?= 2
VERILATOR ?= verilator
VERILATOR_ROOT_DIR := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_OBJ := $(MODEL_BUILD)/obj
MODEL_LIBS := $(MODEL_OBJ)/Vdrover_ctrl__ALL.a $(MODEL_OBJ)/libverilated.a
MODEL_INCLUDES := -Imodel -Isw -isystem $(MODEL_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include \
  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_CORE := model/params.cpp model/core.cpp
MODEL_LOOP := $(MODEL_CORE) model/loop.cpp model/cases.cpp
MODEL_HEADERS := $(wildcard model/*.h)

.PHONY: model model-build model-test bringup

$(MODEL_LIBS) &: $(MODEL_RTL) rtl/drover_regs.vlt
	rm -rf $(MODEL_OBJ)
	mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --cc --public-flat-rw -Wno-fatal --Mdir $(MODEL_OBJ) --top-module drover_ctrl rtl/drover_regs.vlt $(MODEL_RTL)
	$(MAKE) --no-print-directory -C $(MODEL_OBJ) -f Vdrover_ctrl.mk -j $(MODEL_JOBS) CXX=$(MODEL_CXX) \
	  OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 Vdrover_ctrl__ALL.a libverilated.a

$(MODEL_BUILD)/model: $(MODEL_LOOP) model/main.cpp $(MODEL_HEADERS) $(MODEL_LIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -o $@ $(MODEL_LOOP) model/main.cpp $(MODEL_LIBS) -lpthread

$(MODEL_BUILD)/test_model: $(MODEL_LOOP) model/test_model.cpp $(MODEL_HEADERS) $(MODEL_LIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -o $@ $(MODEL_LOOP) model/test_model.cpp $(MODEL_LIBS) -lpthread

# the bring-up code is C, compiled as C++ so that it links with the model
$(MODEL_BUILD)/bringup: sw/bringup.c sw/bringup.h sw/drover_regs.h model/bringup_main.cpp $(MODEL_LOOP) $(MODEL_HEADERS) $(MODEL_LIBS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INCLUDES) -x c++ sw/bringup.c -x none -o $@ $(MODEL_LOOP) \
	  model/bringup_main.cpp $(MODEL_LIBS) -lpthread

model-build: $(MODEL_BUILD)/model $(MODEL_BUILD)/test_model $(MODEL_BUILD)/bringup

model-test: $(MODEL_BUILD)/test_model
	$(MODEL_BUILD)/test_model

# the parameters are measured with ngspice at $(CORNER) in the same run, then the model runs
model: setup model-build
	MODEL_BIN=$(MODEL_BUILD) $(PYTHON) bench/model.py --dir $(MODEL_RUN)/$(CORNER)

bringup: setup model-build
	MODEL_BIN=$(MODEL_BUILD) $(PYTHON) bench/model.py --dir $(MODEL_RUN)/$(CORNER) --bringup-only
