.PHONY: flow flow-png

flow:
	sh scripts/flow.sh

flow-png: flow
	$(PYTHON_EXE) layout/plot.py build/flow/results/ihp-sg13g2/tm_decode/base/6_final.gds doc/tm_decode.png
