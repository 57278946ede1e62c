# loris-delta build, benches and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/dwa.sv
MODEL_LOOP := model/loris_delta_rnm.sv model/loris_integrator.sv $(RTL)
MODEL_BUILDS := build/model/loris_delta build/model/loris_replay build/model/loris_delta.vvp
VERILATOR := verilator --binary --timing --quiet --build-jobs 1

.PHONY: all setup logic reset sim track overload crossings timing-samples threshold-samples-5k plots test check clean

all: build/rtl/dwa_cosim.vvp $(MODEL_BUILDS) build/gds/int1_caps.gds \
    build/flow/reports/sky130hd/dwa/base/6_power_typical.rpt

include layout/layout.mk
include flow/flow.mk

# Python packages of the measurements and tests
setup:
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib

# what d_cosim loads in the transistor benches
build/rtl/dwa_cosim.vvp: rtl/dwa_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# real-number model, run by the model and track benches in Verilator
# The Icarus build of the same bench checks Verilator's codes in the tests. Verilator's own make
# runs one job, and never with -march=native, which gcc 12.2 miscompiles on some hosts.
build/model/loris_delta: $(MODEL_LOOP) model/loris_delta_bench.sv
	@mkdir -p $(@D)
	$(VERILATOR) --top-module loris_delta_bench -Mdir $@.obj -o $(abspath $@) $^

build/model/loris_replay: $(MODEL_LOOP) model/loris_replay_bench.sv
	@mkdir -p $(@D)
	$(VERILATOR) --top-module loris_replay_bench -Mdir $@.obj -o $(abspath $@) $^

build/model/loris_delta.vvp: $(MODEL_LOOP) model/loris_delta_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/dwa_tb.vvp: benches/dwa_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/dwa_reset_tb.vvp: benches/dwa_reset_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# logic bench and reset test, figures for the sign-off
logic: build/rtl/dwa_tb.vvp
	vvp -n $< | grep -v '\$$finish called'

reset: build/rtl/dwa_reset_tb.vvp
	vvp -n $< | grep -v '\$$finish called'

# one bench at one corner, for example make sim BENCH=settle CORNER=ss_cold SPEED=5k
CORNER ?= tt
SPEED ?= 20k
$(if $(filter-out 20k 5k,$(SPEED)),$(error SPEED is 20k or 5k, not $(SPEED)))
SPEED_CONFIG = $(if $(filter 5k,$(SPEED)),signoff/loris_delta_5k.toml,signoff/loris_delta.toml)
sim: all
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt] [SPEED=20k|5k]" >&2; exit 2; }
	$(SIGNOFF) sim $(SPEED_CONFIG) $(BENCH) --corner $(CORNER)

# whole modulator at tt with +50% of full scale
track: all
	$(SIGNOFF) sim signoff/loris_delta.toml track --corner tt --at vin=0.5

# runs outside CI, recorded in the docs
overload: all
	$(SIGNOFF) sim sweeps/loris_delta_sweeps.toml overload --corner tt --out build/sweeps/overload

crossings: all
	$(PYTHON) sweeps/crossings.py

# datasheet plots and results from the last whole sign-off run, for example
# make plots RUN="clean-clone CI run of 1a2b3c4, 2026-12-23"
plots:
	@test -n "$(RUN)" || { echo 'usage: make plots RUN="name of the sign-off run"' >&2; exit 2; }
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/results.py --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

# Every verdict is checked, not only the last.
check: all test
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# comparator timing over 30 mismatch samples at ss_cold, outside CI (about 90 CPU minutes)
timing-samples: all
	$(SIGNOFF) sim sweeps/loris_delta_sweeps.toml comparator_timing --corner ss_cold --samples 30 -j 3 --out build/sweeps/timing_samples

# thresholds over 30 mismatch samples at the 5 kHz speed and tt, outside CI
threshold-samples-5k: all
	$(SIGNOFF) sim sweeps/loris_delta_5k_sweeps.toml thresholds --corner tt --samples 30 -j 3 --out build/sweeps/threshold_samples_5k
