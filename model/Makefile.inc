# Verilog-A channel model

OPENVAF ?= openvaf
MODEL_OSDI = build/model/gm_cell.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gm_cell.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@
