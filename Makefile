PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/qlo.toml
CODE ?= 64
SAMPLES ?= 30
JOBS ?= $(shell nproc)
DEPS := build/.deps
CONFIGS := $(CONFIG) signoff/ring_core.toml
GDS := build/layout/ring_core.gds

.PHONY: deps typ corners mismatch lockrange dac tune startup model test blocks headroom injection pulse taps tapmismatch prescaler layout crossed

deps: $(DEPS)

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# WHOLE CIRCUIT
# The code pins take the code modulo 128, so a code outside 0 to 127 stops here, before any simulation.
typ: $(DEPS)
	@case '$(CODE)' in [0-9]|[1-9][0-9]|1[01][0-9]|12[0-7]) ;; \
	*) echo "make typ: CODE=$(CODE) is not a whole number from 0 to 127" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at code=$(CODE)

corners: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) corners

mismatch: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) mismatch --samples $(SAMPLES)

lockrange: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) lockrange --corner ss_hot

dac tune startup: $(DEPS)
	$(SIGNOFF) sim -j $(JOBS) $(CONFIG) $@

# MODEL
# Per-corner codes and the temperature ramp, both on the model fitted from schematic block runs.
MODEL_JOBS ?= 2
model: $(DEPS)
	$(PYTHON) -m appiqo.model codes --workers $(MODEL_JOBS) --rst doc/results/model_codes.rst --png doc/model_ramp.png

# Every configuration is signed off, even after one fails, and the first failure sets the exit status.
test: $(DEPS) $(GDS)
	$(PYTHON) -m pytest tests -q
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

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

# LAYOUT
# Draws build/layout/ring_core.gds from the sizes in spice/, its picture doc/ring_core_layout.png, then signs it off.
layout: $(GDS)
	klayout -zz -r tools/ring_core_png.py
	$(SIGNOFF) run -j $(JOBS) signoff/ring_core.toml

$(GDS): tools/draw_ring_core.py spice/delay_cell.spice spice/inj_pair.spice
	$${PYTHON_EXE:-python3} tools/draw_ring_core.py

# CROSSED CORNERS
# Run once by hand, not in CI. Every bench runs even when one before it fails, and the target fails after.
crossed: $(DEPS)
	corners=ss_cold_rclow,ss_hot_rclow,ff_hot_rchigh,ff_hot_rclow,ff_cold_rchigh; status=0; \
	$(BLOCKBENCH) headroom --corners $$corners --vdd 1.62,1.98 --at code=0,64,127 --rst doc/results/crossed_headroom.rst || status=1; \
	$(BLOCKBENCH) inj_ron --corners $$corners --vdd 1.62,1.98 --rst doc/results/crossed_inj_ron.rst || status=1; \
	$(BLOCKBENCH) pulse_width --corners $$corners --vdd 1.62,1.98 --at code=0,127 --rst doc/results/crossed_pulse_width.rst || status=1; \
	$(BLOCKBENCH) tap_chain --corners $$corners --vdd 1.62,1.98 --at fin=0.55e9,1.35e9 --rst doc/results/crossed_tap_chain.rst || status=1; \
	$(BLOCKBENCH) prescaler --corners $$corners --vdd 1.62,1.98 --at fin=0.55e9,1.35e9 --rst doc/results/crossed_prescaler.rst || status=1; \
	$(BLOCKBENCH) tune_range --corners $$corners --vdd 1.62,1.98 --rst doc/results/crossed_tune_range.rst || status=1; \
	exit $$status
