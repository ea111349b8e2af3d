PYTHON_EXE ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/mixer_core.gds

# magic brings back an old .mag on load, so the cell is drawn in a fresh folder
build/layout/mixer_core.gds: layout/mixer_core.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mixer_core.tcl mixer_core.gds > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/layout/mixer_core.gds
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: doc/mixer_core.png

doc/mixer_core.png: build/layout/mixer_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
