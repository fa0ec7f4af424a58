PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/vco.toml

.PHONY: all deps build test sim check signoff crossings clean

all: build

# Python packages that the tests, the benches' post-processing and the plots import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

# The drawn core is the only built view; the netlists are read and checked by the tests
build: deps
	$(PYTHON) -c "import leewayring.measure, leewayring.post"
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

test: deps
	$(PYTHON) -m pytest -q tests

# Whole VCO at typical: frequency, swing and duty at Vctrl = 0.75 V
sim: build
	signoff sim $(CONFIG) clock --corner tt

signoff: build
	signoff run signoff/vco.toml
	signoff run signoff/core.toml

check: test signoff

# Shortest block benches and wakeup at the corners beyond the sign-off three;
# outside CI, on the schematic, and every run is printed, failures too
CROSSINGS := sf_cold,ss_hot,ff_cold,ff_hot_low,sf,fs,ss_res_low,ff_res_high
CROSSING_BENCHES := replica loop clock_buffer wakeup
crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  -j 4 --out build/crossings 2>&1 | tee build/crossings.log

clean:
	rm -rf build
