PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt
BLOCK_BENCHES := bias pfd chargepump loopfilter ring pulsegen delayline bbpd outbuf inject kick

.PHONY: deps loop test signoff benches $(BLOCK_BENCHES) divider plots crossings clean

# pip makes an editable install only with the wheel package, which is not installed, so the lowland
# package is installed by setuptools' develop command, which needs nothing more and works offline
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -W ignore -c "from setuptools import setup; setup()" --quiet develop --user --no-deps

loop: deps
	signoff sim $(CONFIG) loop --corner $(CORNER)

.PHONY: model
model: deps
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

.PHONY: model-params
model-params: deps
	$(PYTHON) model/params.py

.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/logic/tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

benches: $(BLOCK_BENCHES) divider

$(BLOCK_BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# sign-off checks the ratios at 1.1 times band 0 only; this also bisects for the highest rate
divider:
	signoff sim $(CONFIG) divider --corner $(CORNER) --at searches=3

# eight fixed-seed mismatch samples on two cores
.PHONY: bbpd_mismatch
bbpd_mismatch:
	signoff sim $(CONFIG) bbpd_mismatch --corner $(CORNER) --samples 8 -j 2 --out build/bbpd_mismatch/$(CORNER)

plots: deps
	$(PYTHON) doc/plots.py

CROSSINGS := ss_cold,ff_hot,tt_rc_high,tt_rc_low
CROSSING_BENCHES := bias pfd chargepump loopfilter ring delayline divider outbuf pulsegen bbpd

crossings:
	status=0; for bench in $(CROSSING_BENCHES); do \
	  search=; [ $$bench = divider ] && search="--at searches=3"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 $$search --out build/crossings/$$bench || status=1; \
	done; exit $$status

# magic reads a stale ring.mag before it draws, so the folder is emptied first
.PHONY: gds
gds:
	rm -rf build/gds && mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring.tcl < /dev/null > magic.log 2>&1
	test -s build/gds/ring.gds

# the picture needs KLayout's Python module, which $$PYTHON_EXE holds
.PHONY: ring-layout
ring-layout: gds
	$(PYTHON_EXE) doc/ring_layout.py build/gds/ring.gds doc/ring_layout.png

clean:
	rm -rf build
