# pilotspread: benches through signoff, unit tests, modulator build
CONFIG  := signoff/pilotspread.toml
PYTHON  ?= python3
CORNER  ?= tt
export TMPDIR ?= /tmp

.PHONY: all setup layout layout-plot lock loop-corners fraction-settling model-dac-off phase-noise tune-ripple tuning-curves vco-drift crossings test unit bench signoff pending clean

all: rtl

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# the divider drawn: build/layout/mmd.gds, which the benches simulate extracted
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/mmd.gds

build/layout/mmd.gds: layout/mmd.py circuits/mmd.spice
	$(LAYOUT_PYTHON) layout/mmd.py

# doc/plots/mmd_layout.png, the drawn divider by layer
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/mmd.gds doc/plots/mmd_layout.png

# typical-corner lock: the fractional loop bench at tt
lock: setup rtl layout
	signoff sim $(CONFIG) fraction --corner tt

# the integer loop at every corner
loop-corners: setup rtl layout
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) loop --corner ss
	signoff sim $(CONFIG) loop --corner ff

# fractional settling runs at tt with the residue DAC on and off: the DAC-off charge slope, outside CI
fraction-settling: setup rtl layout
	signoff sim benches/settling.toml fraction_settling --corner tt -j 1 --out build/settling

# the model bench with a third run, spreading with the residue DAC's gain at 0, outside CI:
# ssc_reduction_dac_off_db at one corner (make model-dac-off CORNER=ss)
model-dac-off: setup rtl layout
	signoff sim benches/model_dac_off.toml model_dac_off --corner $(CORNER) -j 1 --out build/model-dac-off

# phase noise by source at tt, from the loop of the last sign-off run: doc/plots/phase_noise_tt.png
phase-noise: setup
	$(PYTHON) benches/plot_phase_noise.py

# tune node at twice the oscillator frequency, with and without a decoupling MIM
tune-ripple: setup
	$(PYTHON) benches/tune_ripple.py

# five-point tuning curves of every band at tt and their plot, outside CI
tuning-curves: setup layout
	signoff sim benches/tuning.toml tuning --corner tt -j 1 --out build/tuning
	$(PYTHON) benches/plot_tuning.py build/tuning/spec/tuning/tt/tuning.csv doc/plots/tuning_tt.png

# every band at both tune ends at -40 and 125 degC, tt, and the drift between them: build/vco-drift/drift.txt,
# outside CI
vco-drift: setup layout
	signoff sim $(CONFIG) vco --corner tt -j 1 --at temp=-40,125 --out build/vco-drift
	$(PYTHON) benches/vco_drift.py build/vco-drift/spec/vco > build/vco-drift/drift.txt
	cat build/vco-drift/drift.txt

# the longer benches at the corner crossings, one simulation at a time, outside CI (bias, filter and
# outbuf run there in CI, signoff/crossings.toml); every run is made, and the target fails at the end
# if any did
CROSSING_BENCHES := vco divider pumpdac loop
CROSSING_CORNERS := ss_cold ff_hot

crossings: setup layout
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench-$$corner \
	    || failed="$$failed $$bench-$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# the divider at 3.0, 3.5, 4.0 and 5.0 GHz at each corner, with the dwin width and power at 3.0 GHz,
# outside CI; the sign-off runs 3.5 GHz only
DIVIDER_SWEEP_CORNERS := tt ss ff

.PHONY: divider-sweep
divider-sweep: setup layout
	@failed=""; \
	for corner in $(DIVIDER_SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) divider --corner $$corner -j 1 --samples 0 --at sweep=1 --out build/divider-sweep/$$corner \
	    || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "divider sweep failed:$$failed"; exit 1; fi

# the divider bench's sweep at tt on a netlist with the small coupling caps of Magic's extraction
# moved to ground (layout/ground_coupling.py), outside CI; the sign-off simulates Magic's netlist
.PHONY: divider-grounded
divider-grounded: setup layout
	signoff extract $(CONFIG) mmd
	$(PYTHON) layout/ground_coupling.py build/extracted/mmd.spice build/extracted/mmd_grounded.spice
	signoff sim benches/divider_grounded.toml divider --corner tt -j 1 --samples 0 --at sweep=1 --out build/divider-grounded

test: setup unit rtl-test

unit: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup rtl layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

include mk/rtl.mk
