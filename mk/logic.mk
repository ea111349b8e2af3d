STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl logic

rtl: build/rtl/tm_decode.spice

build/rtl/tm_decode.json: rtl/tm_decode.sv synth/tm_decode.tcl
	@mkdir -p build/rtl
	yosys -q -c synth/tm_decode.tcl -l build/rtl/yosys.log > /dev/null

# write_spice would order the cell pins as the Liberty does, so the kit's subckt lines set the order instead
build/rtl/tm_decode.spice: build/rtl/tm_decode.json scripts/json_to_spice.py
	python3 scripts/json_to_spice.py $< $(STDCELL_SPICE) $@

logic:
	sh scripts/logic_bench.sh
