# pilotspread: benches through signoff, unit tests, modulator build
CONFIG  := signoff/pilotspread.toml
PYTHON  ?= python3
CORNER  ?= tt
export TMPDIR ?= /tmp

.PHONY: all setup lock loop-corners phase-noise tune-ripple test unit bench signoff pending clean

all: rtl

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# typical-corner lock: the fractional loop bench at tt
lock: setup rtl
	signoff sim $(CONFIG) fraction --corner tt

# the integer loop at every corner
loop-corners: setup rtl
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) loop --corner ss
	signoff sim $(CONFIG) loop --corner ff

# phase noise by source at tt, from the loop of the last sign-off run: doc/plots/phase_noise_tt.png
phase-noise: setup
	$(PYTHON) benches/plot_phase_noise.py

# tune node at twice the oscillator frequency, with and without a decoupling MIM
tune-ripple: setup
	$(PYTHON) benches/tune_ripple.py

test: setup unit rtl-test

unit: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

include mk/rtl.mk
