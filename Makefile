PYTHON ?= python3
CONFIG := signoff/vco.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all build test sim check signoff crossings clean

all: build

# Nothing is compiled yet; the netlists are read and checked by the tests
build:
	$(PYTHON) -c "import leewayring.measure, leewayring.post"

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
