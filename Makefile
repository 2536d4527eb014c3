CONFIG := signoff/baudwake.toml

.PHONY: all build check layout plot mod noise crossings model_ideal flow datasheet signoff clean dip

all: build

build: build/seq.spice build/int1.gds benches/start_steps.spice

# The top-level decks' breakpoints over the bias start-up, a generated file that is committed
benches/start_steps.spice: scripts/start_steps.py
	python3 scripts/start_steps.py $@

include scripts/seq.mk

# LAYOUT
# $PYTHON_EXE is the Python that carries the klayout module.
PYTHON_EXE ?= python3

layout: build/int1.gds

build/int1.gds: layout/int1.py blocks/int1.spice blocks/ota1.spice blocks/dac1.spice
	mkdir -p build
	$(PYTHON_EXE) layout/int1.py $@

plot: build/int1.gds
	klayout -b -r layout/plot_int1.py -rd gds=build/int1.gds -rd png=doc/int1_layout.png

# TESTS
check: build
	python3 -m pytest -q -p no:cacheprovider tests

# MAIN JOB AND DESIGN RUNS
mod: build
	signoff sim $(CONFIG) mod --corner tt

noise: build
	mkdir -p runs
	{ echo "# Written by make noise: signoff sim $(CONFIG) noise_int1 --corner tt, $$(date -u +%F)"; \
	  signoff sim $(CONFIG) noise_int1 --corner tt; } | tee runs/noise_int1_tt.txt

# The model with ideal parameters against the difference-equation loop (runs/model_ideal.md)
model_ideal:
	python3 scripts/model_ideal.py

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_cold_rclow ff_hot_rchigh
crossings: build
	sh scripts/crossings.sh $(CROSSINGS)

# A supply dip to 0.6 V with en high at the top level, at ss_cold (runs/dip_ss_cold.md)
benches/dip_steps.spice: scripts/dip_steps.py
	python3 scripts/dip_steps.py $@

dip: build benches/dip_steps.spice
	mkdir -p runs
	signoff sim $(CONFIG) dip --corner ss_cold --out build/dip_ss_cold > build/dip_ss_cold.txt
	{ echo "# Supply dip at ss_cold"; echo; \
	  echo "Written by make dip: signoff sim $(CONFIG) dip --corner ss_cold, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- blocks rtl benches || echo ' with changes in the working tree'), $$(date -u +%F)."; \
	  echo; echo '```'; cat build/dip_ss_cold.txt; echo '```'; } > runs/dip_ss_cold.md

# The sequencer through the stock OpenROAD flow, as the seq_flow bench runs it
flow:
	bash scripts/seq_flow.sh build/seq_flow

# DATASHEET
# The model runs are `signoff sim $(CONFIG) model --corner X --out build/ds_model_X`. The wake and mod
# runs are copied into build/ from the checkout that made them, and keep their folder names.
DATASHEET_RUNS := --model build/ds_model_tt build/ds_model_ss_cold build/ds_model_ff_hot \
	--params build/ds_model_tt/spec/model/tt/params.txt --wake build/ds_wake_tt --mod build/ds_mod_tt

datasheet:
	python3 scripts/datasheet_plots.py $(DATASHEET_RUNS)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
