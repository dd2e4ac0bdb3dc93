PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SPEC := specs/cache_bank.yaml
CELL := sa_cache_bank

.PHONY: setup build cells signoff test png review mc clean

setup: $(VENV)/.installed

# klayout runs the system python, so the kit's PCell library takes psutil from debian
$(VENV)/.installed: pyproject.toml
	/usr/bin/python3 -c "import psutil" 2>/dev/null || (apt-get update -qq && apt-get install -y -qq python3-psutil)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

build: setup
	$(BIN)/lilcent build $(SPEC)

cells: build
	cp build/views/$(CELL).spice cells/$(CELL).spice

signoff: build
	signoff run signoff/$(CELL).toml

test: build
	$(BIN)/python -m pytest -q
	signoff run signoff/$(CELL).toml

# the decks find the kit through build/review, which the build writes
review: build
	@test -n "$(DECK)" || { echo "make review DECK=NAME runs doc/review/NAME.sp"; exit 2; }
	cd build/review && ngspice -b ../../doc/review/$(DECK).sp

# signoff sim exits 1 while a row is missed; the histogram script then fails on any sample that
# gives neither an offset nor the search's window error
MC_COMMAND := signoff sim signoff/$(CELL).toml offset --corner tt --samples 500
mc: build
	$(BIN)/pip install -q -e '.[doc]'
	$(MC_COMMAND) || echo "mc: signoff sim reports missed rows"
	$(BIN)/python scripts/offset_histogram.py build/signoff/$(CELL).sim.offset/spec/offset doc/offset --command "$(MC_COMMAND)" \
		--layout "build/gds/$(CELL).gds (sha256 $$(sha256sum build/gds/$(CELL).gds | cut -c1-12))"

png: build
	klayout -zz -rd gds=build/gds/$(CELL).gds -rd out=doc/layout/$(CELL).png -r scripts/layout_png.py

clean:
	rm -rf build
