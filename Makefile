CONFIG := signoff/noomix.toml

.PHONY: all sim test check signoff pending clean
all: rtl layout

-include mk/logic.mk
-include mk/layout.mk

sim: rtl layout
	signoff sim $(CONFIG) conversion --corner tt

test:
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

check: rtl layout test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
