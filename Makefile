# rimscale build and runs

CONFIG := signoff/rimscale.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all cosim test ramp signoff clean

all: cosim

# encoder for d_cosim
cosim: build/cosim/encoder.vvp

build/cosim/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -v tests

# the stage converting a ramp in both ranges
ramp: cosim
	signoff sim $(CONFIG) ramp --corner $(CORNER)

# whole sign-off
signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
