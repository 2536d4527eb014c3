CONFIG := signoff/baudwake.toml

.PHONY: all build check mod noise crossings signoff clean

all: build

build: build/seq.spice

include scripts/seq.mk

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

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_cold_rclow ff_hot_rchigh
crossings: build
	sh scripts/crossings.sh $(CROSSINGS)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
