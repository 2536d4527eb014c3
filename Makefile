CONFIG := signoff/baudwake.toml

.PHONY: all build check layout plot mod sine noise dac1_hold crossings model_ideal flow datasheet linearity model_crossing cpu_top dip powerup signoff clean

all: build

build: seq build/int1.gds benches/start_steps.spice

# The top-level decks' breakpoints over the bias start-up, a generated file that is committed
benches/start_steps.spice: scripts/start_steps.py
	python3 scripts/start_steps.py start $@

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
# The whole modulator at tt, with a progress line a minute (runs/ci_times.md gives its CPU)
mod: build
	sh scripts/progress.sh build/signoff/baudwake/spec/mod/tt/progress.txt signoff sim $(CONFIG) mod --corner tt

noise: build
	mkdir -p runs
	{ echo "# Written by make noise: signoff sim $(CONFIG) noise_int1 --corner tt, $$(date -u +%F)"; \
	  signoff sim $(CONFIG) noise_int1 --corner tt; } | tee runs/noise_int1_tt.txt

# DAC1's held gate over 600 ms with a loss of the reference at 300 ms, and its filter corner
# (runs/dac1_hold.md). Every figure line comes from one signoff sim run on one core.
HOLD_CORNERS := ss_cold ff_hot tt
dac1_hold: build
	mkdir -p runs
	@commit=$$(git rev-parse --short HEAD); \
	if ! git diff --quiet HEAD -- blocks benches; then commit="working tree on top of $$commit"; fi; \
	{ echo "# DAC1 held gate"; echo; \
	  echo "Written by make dac1_hold on $$(date -u +%F) at $$commit. Each line below is the output of"; \
	  echo "\`signoff sim -j 1 $(CONFIG) dac1_hold --corner X\` or \`... dac1_tau --corner X\`."; echo; \
	  echo '```'; \
	  for corner in $(HOLD_CORNERS); do for bench in dac1_hold dac1_tau; do \
	    out=$$(signoff sim -j 1 $(CONFIG) $$bench --corner $$corner) && echo "$$out" | grep "^$$bench $$corner: " \
	      || echo "$$bench $$corner: FAILED"; \
	  done; done; echo '```'; } > runs/dac1_hold.tmp
	@if grep -q FAILED runs/dac1_hold.tmp; then cat runs/dac1_hold.tmp; rm runs/dac1_hold.tmp; \
	  echo "make dac1_hold: a run failed" >&2; exit 1; fi
	mv runs/dac1_hold.tmp runs/dac1_hold.md
	cat runs/dac1_hold.md

# The model with ideal parameters against the difference-equation loop (runs/model_ideal.md)
model_ideal:
	python3 scripts/model_ideal.py

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_cold_rclow ff_hot_rchigh
crossings: build
	sh scripts/crossings.sh $(CROSSINGS)

# The model bench alone at the crossing with the lowest k2/k1
model_crossing: build
	sh scripts/crossings.sh --only model ss_cold_rclow

# User CPU of the top-level deck's variants at tt, from the corner files of the linearity run
cpu_top: build
	python3 scripts/cpu_top.py $(LINEARITY_OUT)/spec/linearity/tt build/cpu_top_tt

# The transistor loop's DC transfer at nine levels at tt, against the ideal loop (runs/linearity_tt.md).
# LINEARITY_RUNS ngspice runs at once, one thread each (3 unless set; up to 9 with the cores for it).
LINEARITY_OUT := build/linearity_tt
LINEARITY_RUNS ?= 3
linearity: build
	LINEARITY_RUNS=$(LINEARITY_RUNS) signoff sim $(CONFIG) linearity --corner tt --out $(LINEARITY_OUT)
	python3 scripts/linearity.py --report $(LINEARITY_OUT)/spec/linearity/tt runs/linearity_tt.md \
	  "Run by make linearity LINEARITY_RUNS=$(LINEARITY_RUNS) (signoff sim $(CONFIG) linearity --corner tt) on $$(git describe --always --dirty)."

# A supply dip to 0.6 V with en high at the top level, at ss_cold unless DIP_CORNER is set
# (runs/dip_CORNER.txt, read in runs/dip_CORNER.md)
DIP_CORNER ?= ss_cold
benches/dip_steps.spice: scripts/start_steps.py
	python3 scripts/start_steps.py return $@

# The whole modulator on transistors with a -6 dBFS sine at tt, beside the model (runs/sine_tt.md).
# One ngspice run of several hours; not part of CI.
SINE_OUT := build/sine_tt
sine: build
	sh scripts/progress.sh $(SINE_OUT)/spec/sine/tt/progress.txt signoff sim $(CONFIG) sine --corner tt --out $(SINE_OUT)

dip: build benches/dip_steps.spice
	mkdir -p runs
	signoff sim $(CONFIG) dip --corner $(DIP_CORNER) --out build/dip_$(DIP_CORNER) > build/dip_$(DIP_CORNER).txt
	{ echo "# Supply dip at $(DIP_CORNER)"; echo; \
	  echo "Written by make dip: signoff sim $(CONFIG) dip --corner $(DIP_CORNER), commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- blocks rtl benches || echo ' with changes in the working tree'), $$(date -u +%F)."; \
	  echo; echo '```'; cat build/dip_$(DIP_CORNER).txt; echo '```'; } > runs/dip_$(DIP_CORNER).txt

# The top level powered up with en tied high, at tt (runs/powerup_tt.md)
powerup: build
	mkdir -p runs
	signoff sim $(CONFIG) powerup --corner tt --out build/powerup_tt > build/powerup_tt.txt
	{ echo "# Power-up with en tied high at tt"; echo; \
	  echo "Written by make powerup: signoff sim $(CONFIG) powerup --corner tt, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- blocks rtl benches || echo ' with changes in the working tree'), $$(date -u +%F)."; \
	  echo; echo '```'; cat build/powerup_tt.txt; echo '```'; } > runs/powerup_tt.md

# The sequencer through the stock OpenROAD flow, as the seq_flow bench runs it
flow:
	bash scripts/seq_flow.sh build/seq_flow

# DATASHEET
# The model runs are `signoff sim $(CONFIG) model --corner X --out build/ds_model_X`. The wake and mod
# runs are copied into build/ from the checkout that made them, and keep their folder names.
DATASHEET_RUNS := --model build/ds_model_tt build/ds_model_ss_cold build/ds_model_ff_hot \
	--params build/ds_model_tt/spec/model/tt/params.txt --wake build/ds_wake_tt --mod build/ds_mod_tt \
	--linearity $(LINEARITY_OUT)

datasheet:
	python3 scripts/datasheet_plots.py $(DATASHEET_RUNS)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
