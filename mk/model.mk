MODEL_OSDI := build/model/wralin_stage.osdi

.PHONY: model
model: $(MODEL_OSDI)

# VERILOG-A STAGE
$(MODEL_OSDI): model/wralin_stage.va
	mkdir -p $(dir $@)
	openvaf $< -o $@
