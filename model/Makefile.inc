# Verilog-A channel model

OPENVAF ?= openvaf
MODEL_OSDI = build/model/gm_cell.osdi build/model/dc_servo.osdi

.PHONY: model

model: $(MODEL_OSDI)

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@
