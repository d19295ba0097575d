# rimscale build and runs

CONFIG := signoff/rimscale.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps cosim test ramp signoff clean review-switches review-clock review-alternating review-guardband review-flash review-cpu

all: cosim

# Python packages of the measurement code and the plots
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# encoder for d_cosim
cosim: build/cosim/encoder.vvp

build/cosim/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -v tests

# the stage converting a ramp in both ranges, with a plot of code and residue
ramp: deps cosim
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) scripts/plot_ramp.py build/signoff/rimscale.sim.ramp/spec/ramp/$(CORNER)/ramp.txt doc/ramp_$(CORNER).png \
	    --title "rimscale ramp, $(CORNER), schematic"

# flash bench deck from its generator
benches/flash.sp: scripts/flash_bench.py
	$(PYTHON) scripts/flash_bench.py $@

# review runs, printed and recorded in doc/design_review.rst
review-switches: cosim
	signoff sim $(CONFIG) switches --corner ss_cold,tt,ff_hot

review-clock:
	signoff sim $(CONFIG) clock --corner ss_cold,tt,ff_hot

review-alternating: cosim
	signoff sim $(CONFIG) alternating --corner ss_cold

review-guardband: cosim
	signoff sim $(CONFIG) guardband --corner tt,ss_cold,ff_hot

review-flash: cosim
	signoff sim $(CONFIG) flash --corner ss_cold

# whole sign-off
signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

# CPU time of each run of the last sign-off, from its logs
review-cpu:
	$(PYTHON) scripts/cpu_times.py build/signoff/rimscale
