# Chapip make targets
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sparam power pwdn op wake eye stab startup

corners_typical := tt
corners_slow := ss_cold ss_hot
corners_fast := ff_hot
corner_list = $(or $(corners_$(CORNER)),$(CORNER))

.PHONY: all tables bench test pytest signoff crossed overload core core-picture model eye-long datasheet clean

all: tables bench

tables:
	$(PYTHON) tables/sweep.py

# every bench at the chosen corners, one bench and corner a run
bench: core
	@set -e; for corner in $(corner_list); do for bench in $(BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim signoff/chapip.toml $$bench --corner $$corner; \
	done; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: core
	@mkdir -p build; set -eo pipefail; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)'; \
	done

# each block's shortest bench at the crossed corners of sweeps/crossed.toml (outside CI)
crossed:
	signoff sim sweeps/crossed.toml ac stab pwdn --samples 0 --out build/crossed \
	  --corner ff_cold_low,ss_hot_high,ss_bcs_cold_low,ff_wcs_hot_high,tt_wcs_hot_low,tt_bcs_cold_high,sf,fs

# eye and chain Vce at large signals (low level 10 uA) and large averages (100 uApp), 1.575 V
overload:
	signoff sim sweeps/overload.toml overload --samples 0 --out build/overload/oma \
	  --at oma=100u,200u,300u,500u,700u,1m
	signoff sim sweeps/overload.toml overload --samples 0 --out build/overload/average \
	  --at oma=100u --at average=110u,200u,300u,500u,1m

# drawn core: build/core.gds, and its picture in doc/
core:
	$(PYTHON) layout/core.py

core-picture:
	$(PYTHON) layout/core.py --picture

# not built yet; each stands in signoff/pending
model eye-long datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
