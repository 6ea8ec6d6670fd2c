# baltrack: lane benches, tests and sign-off

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/baltrack.toml

.PHONY: setup layout lane eye demux model channel test signoff pending ci clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# the drawn phase_interpolator, from its script; the GDS is never committed
layout:
	$(PYTHON) layout/phase_interpolator.py build/gds/phase_interpolator.gds

# its picture for the README, after make layout
layout-picture:
	$(PYTHON) layout/phase_interpolator.py build/gds/phase_interpolator.gds --png doc/img/phase_interpolator_layout.png

lane: layout
	signoff sim $(CONFIG) lane --corner $(CORNER)

# after make lane: the eye at the sampler input that the lane bench drew
eye:
	cp build/signoff/baltrack.sim.lane/spec/lane/$(CORNER)/eye.png doc/img/eye_$(CORNER).png

demux: layout
	signoff sim $(CONFIG) demux --corner $(CORNER)

model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the RTL bench under Icarus, closed around the model's plant; it has no corner
.PHONY: logic layout-picture
logic: layout
	signoff sim $(CONFIG) logic

channel:
	$(PYTHON) -m baltrack.channel write bench/channel_ladder.sp
	$(PYTHON) -m baltrack.channel plot doc/img/channel_loss.png

# block testbenches at the crossed corners, outside CI; runs go to build/crossed/
.PHONY: crossed
crossed:
	$(PYTHON) bench/crossed/crossed.py --jobs 2

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/phase_interpolator.toml

pending:
	@echo "signoff/pending, items still open:"
	@cat signoff/pending

ci: test layout signoff pending

clean:
	rm -rf build
