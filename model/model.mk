# Behavioural model: OpenVAF compiles the Verilog-A for ngspice's OSDI loader

MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/waltz_vco.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/waltz_vco.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@
