# Behavioural model: Verilog-A sources compiled to OSDI for ngspice

OPENVAF ?= openvaf
PYTHON ?= python3
MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,build/model/%.osdi,$(MODEL_SOURCES))

.PHONY: model model-loop

model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

model-loop: model
	$(PYTHON) model/loop_model.py
