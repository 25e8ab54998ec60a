PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/qlo.toml
CODE ?= 64
SAMPLES ?= 30
JOBS ?= $(shell nproc)
DEPS := build/.deps

.PHONY: deps typ corners mismatch lockrange dac tune startup test blocks headroom injection pulse taps tapmismatch prescaler

deps: $(DEPS)

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# WHOLE CIRCUIT
typ: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at code=$(CODE)

corners: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) corners

mismatch: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) mismatch --samples $(SAMPLES)

lockrange: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) lockrange --corner ss_hot

dac tune startup: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $@

test: $(DEPS)
	$(PYTHON) -m pytest tests -q
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# BLOCK TESTBENCHES
# Results go to doc/results, failures too.
BLOCKBENCH = $(PYTHON) -m appiqo.blockbench --jobs $(JOBS)
ALL_CORNERS = tt,ss_hot,ss_cold,ff_cold

blocks: headroom injection pulse taps tapmismatch prescaler

headroom: $(DEPS)
	$(BLOCKBENCH) headroom --corners ss_cold,ff_cold --vdd 1.62,1.98 --at code=0,64,127 --rst doc/results/headroom.rst

injection: $(DEPS)
	$(BLOCKBENCH) inj_ron --corners $(ALL_CORNERS) --vdd 1.62,1.98 --rst doc/results/inj_ron.rst

pulse: $(DEPS)
	$(BLOCKBENCH) pulse_width --corners $(ALL_CORNERS) --vdd 1.62,1.98 --at code=0,64,127 --rst doc/results/pulse_width.rst

taps: $(DEPS)
	$(BLOCKBENCH) tap_chain --corners $(ALL_CORNERS) --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --rst doc/results/tap_chain.rst

prescaler: $(DEPS)
	$(BLOCKBENCH) prescaler --corners $(ALL_CORNERS) --vdd 1.62,1.98 --at fin=0.55e9,0.9e9,1.35e9 --rst doc/results/prescaler.rst

tapmismatch: $(DEPS)
	$(BLOCKBENCH) tap_mismatch --corners tt --at fin=0.9e9 --seeds 20 --rst doc/results/tap_mismatch.rst
