# rimscale build and runs

CONFIG := signoff/rimscale.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps cosim layout test ramp signoff clean review-switches review-clock review-alternating review-guardband review-flash review-cpu

all: cosim

# Python packages of the measurement code and the plots
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib klayout

# encoder for d_cosim
cosim: build/cosim/encoder.vvp

build/cosim/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# drawn blocks, from their klayout.db scripts
LAYOUT_PYTHON ?= python3
DRAWN := mdac_caps ota

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/layers.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/$*.py $@

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -v tests

# the stage converting a ramp in both ranges, with a plot of code and residue
ramp: deps cosim layout
	signoff sim $(CONFIG) ramp --corner $(CORNER)
	$(PYTHON) scripts/plot_ramp.py build/signoff/rimscale.sim.ramp/spec/ramp/$(CORNER)/ramp.txt doc/ramp_$(CORNER).png \
	    --title "rimscale ramp, $(CORNER), extracted array and OTA"

# flash bench deck from its generator
benches/flash.sp: scripts/flash_bench.py
	$(PYTHON) scripts/flash_bench.py $@

# review runs, printed and recorded in doc/design_review.rst
review-switches: cosim layout
	signoff sim $(CONFIG) switches --corner ss_cold,tt,ff_hot

review-clock: layout
	signoff sim $(CONFIG) clock --corner ss_cold,tt,ff_hot
	signoff sim $(CONFIG) clock --corner ff_hot --at temp=-40

review-alternating: cosim layout
	signoff sim $(CONFIG) alternating --corner ss_cold

review-guardband: cosim layout
	signoff sim $(CONFIG) guardband --corner tt,ss_cold,ff_hot

review-flash: cosim layout
	signoff sim $(CONFIG) flash --corner ss_cold

# whole sign-off
signoff: cosim layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

clean:
	rm -rf build

# CPU time of each run of the last sign-off, from its logs
review-cpu:
	$(PYTHON) scripts/cpu_times.py build/signoff/rimscale

.PHONY: review-stress review-crossings

# largest gate-source, gate-drain and drain-source voltage of every transistor of the stage
review-stress: cosim layout
	-signoff sim $(CONFIG) stress --corner ff_hot,ss_cold -j 2 --out build/review/stress
	$(PYTHON) -m rimscale.stress --report build/review/stress/spec/stress/ff_hot build/review/stress/spec/stress/ss_cold

# each block's shortest bench at the crossed corners, outside CI
CROSSINGS := ss_1v7_m40,ff_1v7_85,sf_1v7_m40,sf_1v9_85,fs_1v7_m40,fs_1v9_85,ff_rc_high,ss_rc_low
CROSSING_BENCHES := clock switches flash ac startup stress

review-crossings: cosim layout
	-signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/review/crossings
	$(PYTHON) review/table.py build/review/crossings --crossings $(CROSSINGS)

.PHONY: layout-plots

# pictures of the drawn blocks, the OTA's once build/gds/ota.gds exists
layout-plots: build/gds/mdac_caps.gds
	$(PYTHON) scripts/plot_layout.py build/gds/mdac_caps.gds doc/mdac_caps_layout.png
	if [ -f build/gds/ota.gds ]; then $(PYTHON) scripts/plot_layout.py build/gds/ota.gds doc/ota_layout.png; fi

.PHONY: review-mismatch review-skew

# offset and gain error of the stage on ten mismatch samples, with their spread
review-mismatch: cosim layout
	-signoff sim $(CONFIG) mismatch --corner tt --samples 10 -j 2 --out build/review/mismatch
	$(PYTHON) -m rimscale.mismatch --expect 10 --report build/review/mismatch/spec/mismatch/tt_sample_*

# sampling instants of the MDAC and the flash, then fast tones through the whole stage
review-skew: cosim layout
	signoff sim $(CONFIG) skew --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) tones --corner ss_cold

.PHONY: encoder-plot

# routed encoder from the stock flow, and its picture
ENCODER_FLOW := $(or $(TMPDIR),/tmp)/rimscale_encoder_flow

encoder-plot:
	rm -rf $(ENCODER_FLOW)
	$(PYTHON) -m rimscale.flow --keep $(ENCODER_FLOW)
	$(PYTHON) scripts/plot_layout.py --small $(ENCODER_FLOW)/results/sky130hd/encoder/base/6_final.gds doc/encoder_layout.png

.PHONY: datasheet-plots

# SFDR spectrum and noise contributors of the datasheet, each from its own run
datasheet-plots: cosim layout
	signoff sim $(CONFIG) sfdr --corner tt --out build/datasheet/sfdr
	signoff sim $(CONFIG) noise --corner ff_hot --out build/datasheet/noise
	$(PYTHON) scripts/plot_spectrum.py build/datasheet/sfdr/spec/sfdr/tt doc/sfdr_spectrum.png
	$(PYTHON) scripts/plot_noise.py build/datasheet/noise/spec/noise/ff_hot* doc/noise_contributors.png

.PHONY: model-plot

# SNDR of the stage model against input level, from a model run of its own
model-plot: cosim layout
	signoff sim $(CONFIG) model --corner tt --out build/datasheet/model
	$(PYTHON) scripts/plot_model_sndr.py build/datasheet/model/spec/model/tt doc/model_sndr.png

.PHONY: signoff-plots

# the datasheet's curves and results table from the records of the last sign-off run
SIGNOFF_RUNS ?= build/signoff
signoff-plots:
	$(PYTHON) scripts/plot_ramp.py $(SIGNOFF_RUNS)/rimscale/spec/ramp/tt/ramp.txt doc/ramp_tt.png \
	    --title "rimscale ramp, tt, sign-off run, extracted array and OTA"
	$(PYTHON) scripts/plot_spectrum.py $(SIGNOFF_RUNS)/rimscale/spec/sfdr/tt doc/sfdr_spectrum.png
	$(PYTHON) scripts/plot_noise.py $(SIGNOFF_RUNS)/rimscale/spec/noise/ff_hot* doc/noise_contributors.png
	$(PYTHON) scripts/plot_model_sndr.py $(SIGNOFF_RUNS)/rimscale/spec/model/tt doc/model_sndr.png
	$(PYTHON) scripts/results_table.py --folder $(SIGNOFF_RUNS) --format rst --output doc/results.rst
