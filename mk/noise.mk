.PHONY: noise-check

# outside ci: the kit's rppd and sg13_hv_nmos make thermal noise in .noise
noise-check:
	python3 benches/blocks/noise_check.py
