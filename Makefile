PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt
BLOCK_BENCHES := bias pfd chargepump loopfilter ring pulsegen delayline bbpd divider outbuf

.PHONY: deps loop test signoff benches $(BLOCK_BENCHES) loop-standin plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

benches: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop-standin: deps
	$(PYTHON) benches/loop.py --standin all --dir build/loop-standin

plots: deps
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
