# pilotspread: benches through signoff, unit tests, modulator build
CONFIG  := signoff/pilotspread.toml
PYTHON  ?= python3
CORNER  ?= tt
export TMPDIR ?= /tmp

.PHONY: all setup lock loop-corners test unit bench signoff pending clean

all: rtl

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

LOOP    := benches/loop.toml

# typical-corner lock: the settling and transistor runs, then the fractional run
lock: setup rtl
	signoff sim $(LOOP) loop --corner tt
	signoff sim $(LOOP) fraction --corner tt

# the integer loop at the slow and fast corners
loop-corners: setup rtl
	signoff sim $(LOOP) loop --corner ss
	signoff sim $(LOOP) loop --corner ff

test: setup unit rtl-test

unit: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make bench BENCH=vco CORNER=ss
bench: setup rtl
	signoff sim $(LOOP) $(BENCH) --corner $(CORNER)

signoff: setup rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

include mk/rtl.mk
