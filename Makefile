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

loop: deps pex
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench at tt on sign-off's deck and on a 10 ps step with trtol 1, side by side on two cores
CONVERGE := build/converge

.PHONY: loop-converge
loop-converge: deps pex
	rm -rf $(CONVERGE) && mkdir -p $(CONVERGE)
	LOWLAND_LOOP_JOBS=1 signoff sim $(CONFIG) loop --corner tt -j 1 --out $(CONVERGE)/signoff \
	  > $(CONVERGE)/signoff.log 2>&1 & \
	LOWLAND_LOOP_JOBS=1 signoff sim $(CONFIG) loop --corner tt -j 1 --at max_step_ps=10 --at trtol=1 \
	  --out $(CONVERGE)/finer > $(CONVERGE)/finer.log 2>&1 & \
	wait
	for run in signoff finer; do mkdir -p $(CONVERGE)/$$run && mv $(CONVERGE)/$$run.log $(CONVERGE)/$$run/sim.log; done
	$(PYTHON) benches/converge.py $(CONVERGE)/signoff $(CONVERGE)/finer --config $(CONFIG)

.PHONY: model
model: deps pex
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

.PHONY: model-params
model-params: deps
	$(PYTHON) model/params.py

.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/logic/tt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps pex
	signoff run $(CONFIG)

benches: $(BLOCK_BENCHES) divider

$(BLOCK_BENCHES): pex
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# sign-off checks the ratios at 1.1 times band 0 only; this also bisects for the highest rate
divider: pex
	signoff sim $(CONFIG) divider --corner $(CORNER) --at searches=3

# eight fixed-seed mismatch samples on two cores
.PHONY: bbpd_mismatch
bbpd_mismatch:
	signoff sim $(CONFIG) bbpd_mismatch --corner $(CORNER) --samples 8 -j 2 --out build/bbpd_mismatch/$(CORNER)

plots: deps
	$(PYTHON) doc/plots.py

CROSSINGS := ss_cold,ff_hot,tt_rc_high,tt_rc_low
CROSSING_BENCHES := bias pfd chargepump loopfilter ring delayline divider outbuf pulsegen bbpd

crossings: pex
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

# magic writes each finger as its own device, and the loop deck simulates every instance. couplings
# under 0.1 fF go to vss at both ends, because at a 10 ps step they cost the loop 30 newton iterations a
# time point instead of 4
.PHONY: pex
pex: gds
	signoff extract signoff/ring.toml ring
	$(PYTHON) -m lowland.extracted build/extracted/ring.spice build/pex/ring.spice --ground vss --coupling-min 1e-16

# the picture needs KLayout's Python module, which $$PYTHON_EXE holds
.PHONY: ring-layout
ring-layout: gds
	$(PYTHON_EXE) doc/ring_layout.py build/gds/ring.gds doc/ring_layout.png

clean:
	rm -rf build
