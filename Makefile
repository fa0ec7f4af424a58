PYTHON ?= python3
CONFIG := signoff/vco.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all build test sim check signoff clean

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

clean:
	rm -rf build
