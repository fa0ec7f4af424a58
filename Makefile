PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/vco.toml

.PHONY: all deps build test sim check signoff crossings jitter vref clock_noise dips datasheet clean

all: build

# Python packages that the tests, the benches' post-processing and the plots import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib

# The drawn blocks and their extractions are the only built views. The benches simulate
# each extraction with the fingers of each device merged, which runs twice as fast; a
# layout that does not match its schematic leaves no extraction, and LVS reports it.
# Otherwise the build fails when p and n of a ring stage differ by more than 5 % in
# extracted load.
DRAWN := core clock_buffer

build: deps
	$(PYTHON) -c "import leewayring.measure, leewayring.post, leewayring.extraction"
	mkdir -p build/gds
	for block in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done
	for block in $(DRAWN); do rm -f build/extracted/$$block.spice build/extracted/$${block}_merged.spice; done
	-signoff extract layout/extract.toml $(DRAWN)
	-for block in $(DRAWN); do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice; \
	done
	@if [ -f build/extracted/core.spice ]; then \
	  $(PYTHON) -m leewayring.extraction build/extracted/core.spice; \
	else echo "no extracted core, so the ring loads are not summed; LVS reports the layout"; fi

test: deps
	$(PYTHON) -m pytest -q tests

# Whole VCO at typical: frequency, swing and duty at Vctrl = 0.75 V
sim: build
	signoff sim $(CONFIG) clock --corner tt

signoff: build
	signoff run signoff/vco.toml
	signoff run signoff/core.toml
	signoff run signoff/clock_buffer.toml

check: test signoff

# Shortest block benches, wakeup and the clock buffer's stall margin at the
# corners beyond the sign-off three, outside CI, with every figure and failure printed. The replica bench reads
# inner devices, so it runs on the schematic, and the rest on the extracted core.
CROSSINGS := sf_cold,ss_hot,ff_cold,ff_hot_low,sf,fs,ss_res_low,ff_res_high
crossings: build
	mkdir -p build/crossings
	-signoff sim benches/crossings.toml replica --schematic --corner $(CROSSINGS) \
	  -j 4 --out build/crossings/schematic 2>&1 | tee build/crossings/schematic.log
	-signoff sim benches/crossings.toml loop clock_buffer wakeup stall_margin --corner $(CROSSINGS) \
	  -j 4 --out build/crossings/extracted 2>&1 | tee build/crossings/extracted.log

# Runs outside CI, one bench at a time, each printing its figures (benches/long.toml).
# jitter: the whole VCO near 700 MHz at tt with seeded noise currents across the
# stages, a noisy and a quiet run of 700 ns at a 5 ps step on two threads.
# vref: df/dVREF at 600 and 700 MHz at each sign-off corner.
# clock_noise: the clock buffer's noise at 700 MHz at each sign-off corner, from .noise.
# dips: runts through control dips of 10 to 40 ns at each sign-off corner.
LONG := benches/long.toml
SIGNOFF_CORNERS := tt ss_cold ff_hot
jitter: build
	signoff sim $(LONG) jitter --corner tt --samples 0 -j 1 --out build/long/jitter

vref: build
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(LONG) vref --corner $$corner --samples 0 -j 1 --out build/long/vref_$$corner || exit 1; \
	  signoff sim $(LONG) vref --corner $$corner --samples 0 -j 1 --at target=700e6 \
	    --out build/long/vref700_$$corner || exit 1; \
	done

clock_noise: build
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(LONG) clock_noise --corner $$corner --samples 0 -j 1 --out build/long/clock_noise_$$corner || exit 1; \
	done

dips: build
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(LONG) dips --corner $$corner --samples 0 -j 1 --out build/long/dips_$$corner || exit 1; \
	done

# The datasheet's plots and tables from the last sign-off run, which RUN names
datasheet:
	$(PYTHON) doc/plots.py build/signoff "$(RUN)"

clean:
	rm -rf build
