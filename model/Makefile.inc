# VERILOG-A MODEL
OPENVAF ?= openvaf

.PHONY: model
model: build/model/pomflashdriver.osdi

build/model/pomflashdriver.osdi: model/pomflashdriver.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@
