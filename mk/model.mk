.PHONY: model

model: build/model/noomix.osdi

build/model/noomix.osdi: model/noomix.va
	@mkdir -p build/model
	openvaf $< -o $@
