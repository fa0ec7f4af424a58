PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/vco.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all build test sim check signoff crossings clean

all: build

# The drawn core is the only built view; the netlists are read and checked by the tests
build:
	$(PYTHON) -c "import leewayring.measure, leewayring.post"
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/core.py build/gds/core.gds

test:
	$(PYTHON) -m pytest -q tests

# Whole VCO at typical: frequency, swing and duty at Vctrl = 0.75 V
sim:
	signoff sim $(CONFIG) clock --corner tt

signoff:
	signoff run $(CONFIG)

check: test signoff

# Shortest block benches at the corners beyond the sign-off three; outside CI
CROSSINGS := sf_cold ss_hot ff_cold ff_hot_low sf fs ss_res_low ff_res_high
crossings:
	for corner in $(CROSSINGS); do \
	  for bench in replica loop clock_buffer; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
