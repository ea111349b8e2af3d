PYTHON_EXE ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS := mixer_core

.PHONY: layout layout-png

layout: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).gds)

# magic brings back an old .mag on load, so each block is drawn in a fresh folder of its own
define draw_block
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/draw.tcl layout/extblock.py
	rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl $(1).gds > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $$@
	$(PYTHON_EXE) layout/extblock.py $$@
endef
$(foreach block,$(BLOCKS),$(eval $(call draw_block,$(block))))

layout-png: doc/mixer_core.png

doc/mixer_core.png: build/layout/mixer_core/mixer_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# outside ci: the core extracted with magic's high-resistance style, and its branch rows at ss_hot and ff_cold
.PHONY: core-hires
core-hires: build/layout/mixer_core/mixer_core.gds layout/hires.py layout/extract_hires.tcl
	rm -rf build/hires && mkdir -p build/hires
	$(PYTHON_EXE) layout/hires.py prep $< build/hires/flat.gds
	cd build/hires && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract_hires.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/hires/flat.spice
	$(PYTHON_EXE) layout/hires.py mend build/hires/flat.spice build/hires/mixer_core.spice
	signoff run sweeps/mixer_core_hires.toml -j 2
