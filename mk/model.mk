.PHONY: model model-curve
comma := ,

model: build/model/noomix.osdi

build/model/noomix.osdi: model/noomix.va
	@mkdir -p build/model
	openvaf $< -o $@

# outside ci: the model's compression curve from -40 to 0 dbm and its noise figure, from the model bench at each corner
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model-curve: setup rtl layout model
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --out build/model-bench
	python3 -m noomix.model_curve doc/data/model_compression.csv $(addprefix build/model-bench/spec/model/,$(MODEL_CORNERS))
